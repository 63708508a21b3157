#!/usr/bin/env python3
"""Merged extraction of the drawn array: one device per transistor instead of one per finger.

Magic flattens build/layout/pa_array.mag and extracts wiring capacitance with one device a finger.
Parallel fingers are merged here into one device with M fingers whose junction areas and
perimeters, times M, are the sums over its fingers. The netlist is then given the schematic's name
and port order, pre_layout=0 on every transistor (so the models add no layout estimates of their
own) and a stable order.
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
ext2spice merge none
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


def number(value):
    """A SPICE value with its scale letter (f, p, n, u, a)."""
    match = re.match(r"[-+0-9.e]+", value.lower())
    scale = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}
    return float(match[0]) * scale.get(value.lower()[match.end():][:1], 1)


CELL_NET = re.compile(r"^xr\d+c\d+_")


def parameters(words):
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def merge(fingers):
    """Parallel fingers as one device line each, with M times its areas the sum over the fingers.

    Magic gives an outer finger its outer stripe's whole area, and its own merge kept whichever
    finger came first, so identical cells differed. Each finger is turned so that the net that
    sorts first without its cell prefix is the drain, and identical cells read alike."""
    groups = {}
    for words in fingers:
        drain, gate, source, body, model = words[:5]
        values = parameters(words[5:])
        area = {"d": (number(values.get("ad", "0")), number(values.get("pd", "0"))),
                "s": (number(values.get("as", "0")), number(values.get("ps", "0")))}
        if CELL_NET.sub("", source) < CELL_NET.sub("", drain):
            drain, source = source, drain
            area = {"d": area["s"], "s": area["d"]}
        key = (drain, gate, source, body, model, values["w"], values["l"])
        group = groups.setdefault(key, {"count": 0, "d": [0.0, 0.0], "s": [0.0, 0.0]})
        group["count"] += 1
        for end in "ds":
            group[end][0] += area[end][0]
            group[end][1] += area[end][1]
    devices = []
    for (drain, gate, source, body, model, width, length), group in groups.items():
        count = group["count"]
        if drain == source:
            shared = [(group["d"][k] + group["s"][k]) / 2 for k in range(2)]
            group["d"] = group["s"] = shared
        ad, pd = (value / count for value in group["d"])
        as_, ps = (value / count for value in group["s"])
        multiple = f" M={count}" if count > 1 else ""
        devices.append(f"{drain} {gate} {source} {body} {model} ad={ad * 1e12:.6g}p pd={pd * 1e6:.6g}u "
                       f"as={as_ * 1e12:.6g}p ps={ps * 1e6:.6g}u w={width} l={length}{multiple} pre_layout=0")
    return devices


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
    fingers, capacitors, others = [], [], []
    for line in lines:
        if not line.strip() or line.startswith("*") or line.lower().startswith((".subckt", ".ends", ".end")):
            continue
        words = line.split()
        if words[0][0] in "Cc" and len(words) >= 4:
            if re.fullmatch(r"0+(\.0*)?[a-z]*", words[3].lower()):
                continue
            capacitors.append(" ".join([*sorted(words[1:3]), *words[3:]]))
        elif re.search(r"\bsg13_(lv|hv)_[np]mos\b", line):
            if any(word.lower().startswith("m=") for word in words):
                raise SystemExit(f"{netlist} holds a merged device, and the merge here expects one a finger: {line}")
            fingers.append(words[1:])
        elif words[0][0] in "Xx":
            others.append(" ".join(words[1:]))
        else:
            raise SystemExit(f"{netlist} holds an element that the rewrite does not know: {line}")
    devices = merge(fingers)
    # Magic numbers its elements in no fixed order, so they are named again after sorting
    body = [f"XM{n} {line}" for n, line in enumerate(sorted(devices), 1)]
    body += [f"XD{n} {line}" for n, line in enumerate(sorted(others), 1)]
    body += [f"C{n} {line}" for n, line in enumerate(sorted(capacitors), 1)]
    text = [f"* {CELL}: merged extraction of {source}, written by tools/pa_extract.py",
            f".subckt {CELL} {' '.join(ports)}", *body, f".ends {CELL}", ""]
    return "\n".join(text), len(fingers), devices, capacitors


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
    text, fingers, devices, capacitors = rewrite(netlist, schematic_ports(args.schematic), f"{args.layout}/{CELL}.mag")
    out.write_text(text)
    merged = sum(int(m[1]) if (m := re.search(r"\bM=(\d+)", line, re.I)) else 1 for line in devices)
    total = sum(number(line.split()[2]) for line in capacitors)
    print(f"{out}: {fingers} transistor fingers merged into {len(devices)} transistors "
          f"(M adds up to {merged}), {len(capacitors)} capacitors, {total * 1e12:.2f} pF, {time.time() - start:.0f} s")

if __name__ == "__main__":
    sys.exit(main())
