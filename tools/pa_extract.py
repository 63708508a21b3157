#!/usr/bin/env python3
"""Merged extraction of the drawn array: one device per transistor instead of one per finger.

Magic flattens build/layout/pa_array.mag, extracts wiring capacitance and merges parallel fingers.
The netlist is then given the schematic's name and port order, pre_layout=0 on every transistor
(so the models add no layout estimates of their own) and a stable order.
"""

import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

CELL = "pa_array"
MAGIC_SCRIPT = """\
crashbackups stop
drc off
addpath {layout}
load {cell}
select top cell
expand
flatten -nolabels -dotoplabels {cell}_flat
load {cell}_flat
select top cell
extract no resistance
extract all
ext2spice format ngspice
ext2spice scale off
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice merge conservative
ext2spice -o {cell}_flat.spice
quit -noprompt
"""


def schematic_ports(path):
    text = Path(path).read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", text, re.M | re.I)
    if not match:
        raise SystemExit(f"{path} has no .subckt {CELL}")
    return [word for word in match[1].split() if "=" not in word]


def run_magic(layout, folder):
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    script = folder / "extract.tcl"
    script.write_text(MAGIC_SCRIPT.format(layout=Path(layout).resolve(), cell=CELL))
    with open(folder / "extract.log", "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    netlist = folder / f"{CELL}_flat.spice"
    if result.returncode or not netlist.exists():
        raise SystemExit(f"magic did not extract {CELL}; see {folder / 'extract.log'}")
    return netlist


def fingers(ext):
    """Transistor fingers that Magic found before merging."""
    return sum(1 for line in ext.read_text().splitlines() if re.match(r"device \S+ sg13_(lv|hv)_[np]mos ", line))


def farads(value):
    number = re.match(r"[-+0-9.e]+", value.lower())
    return float(number[0]) * {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}.get(value.lower()[number.end():][:1], 1)


def rewrite(netlist, ports, source):
    lines = netlist.read_text().replace("\n+", " ").splitlines()
    head = next((line for line in lines if line.lower().startswith(".subckt")), None)
    if head is None:
        raise SystemExit(f"{netlist} has no .subckt line")
    found = head.split()[2:]
    if sorted(found) != sorted(ports):
        missing = sorted(set(ports) - set(found))
        extra = sorted(set(found) - set(ports))
        raise SystemExit(f"the layout's ports differ from the schematic's: missing {missing}, extra {extra}")
    devices, capacitors, others = [], [], []
    for line in lines:
        if not line.strip() or line.startswith("*") or line.lower().startswith((".subckt", ".ends", ".end")):
            continue
        words = line.split()
        if words[0][0] in "Cc" and len(words) >= 4:
            if re.fullmatch(r"0+(\.0*)?[a-z]*", words[3].lower()):
                continue
            capacitors.append(" ".join([*sorted(words[1:3]), *words[3:]]))
        elif re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
            devices.append(" ".join(words[1:]) + ("" if "pre_layout=" in line else " pre_layout=0"))
        elif words[0][0] in "Xx":
            others.append(" ".join(words[1:]))
        else:
            raise SystemExit(f"{netlist} holds an element that the rewrite does not know: {line}")
    # Magic numbers its elements in no fixed order, so they are named again after sorting
    body = [f"XM{n} {line}" for n, line in enumerate(sorted(devices), 1)]
    body += [f"XD{n} {line}" for n, line in enumerate(sorted(others), 1)]
    body += [f"C{n} {line}" for n, line in enumerate(sorted(capacitors), 1)]
    text = [f"* {CELL}: merged extraction of {source}, written by tools/pa_extract.py",
            f".subckt {CELL} {' '.join(ports)}", *body, f".ends {CELL}", ""]
    return "\n".join(text), devices, capacitors


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--layout", default="build/layout", help="folder of pa_array.mag and its cells")
    parser.add_argument("--schematic", default="spice/pa_array.spice")
    parser.add_argument("--out", default="build/extracted/pa_array.spice")
    args = parser.parse_args()
    out = Path(args.out)
    folder = out.parent / f"{CELL}_magic"
    folder.mkdir(parents=True, exist_ok=True)
    start = time.time()
    netlist = run_magic(args.layout, folder)
    text, devices, capacitors = rewrite(netlist, schematic_ports(args.schematic), f"{args.layout}/{CELL}.mag")
    out.write_text(text)
    merged = sum(int(m[1]) if (m := re.search(r"\bM=(\d+)", line, re.I)) else 1 for line in devices)
    total = sum(farads(line.split()[2]) for line in capacitors)
    print(f"{out}: {fingers(folder / f'{CELL}_flat.ext')} transistor fingers merged into {len(devices)} transistors "
          f"(M adds up to {merged}), {len(capacitors)} capacitors, {total * 1e12:.2f} pF, {time.time() - start:.0f} s")

if __name__ == "__main__":
    sys.exit(main())
