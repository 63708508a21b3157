#!/usr/bin/env python3
"""The wiring capacitance of the carrier and pre-charge lines and of the drains, from the merged extraction.

Capacitance between these six nets, and from each to vdd, vcas and vpre, keeps its other net.
Everything else they couple to (the held enables, the cells' inner nodes, the dummies and vss) goes
to vss, which is close for the enables at a fixed code and lumps the cells' inner nodes, whose own
copies in the bench's cells carry their schematic estimates.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

LINES = ("lop", "lon", "prp", "prn", "dp", "dn")
KEPT = (*LINES, "vdd", "vcas", "vpre")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}


def farads(text):
    match = re.fullmatch(r"([-+\d.eE]+)([afpn]?)F?", text)
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match[1]) * UNITS[match[2]]


def couplings(netlist):
    """Summed capacitance between each of LINES and each kept net, keyed by the sorted pair."""
    found = defaultdict(float)
    for line in netlist.splitlines():
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise ValueError(f"unreadable capacitor line {line!r}")
        first, second = (name if name in KEPT else "vss" for name in fields[1:3])
        if first not in LINES and second not in LINES or first == second:
            continue
        found[tuple(sorted((first, second)))] += farads(fields[3])
    missing = [name for name in LINES if not any(name in pair for pair in found)]
    if missing:
        raise ValueError(f"no capacitance on {', '.join(missing)}")
    return dict(found)


def subcircuit(found, source):
    lines = [f"* carrier_lines: written by tools/carrier_lines.py from {source}; do not edit",
             f".subckt carrier_lines {' '.join(KEPT)} vss"]
    for index, (pair, value) in enumerate(sorted(found.items())):
        lines.append(f"xc{index} {pair[0]} {pair[1]} cparasitic c={value * 1e15:.2f}f")
    lines.append(".ends carrier_lines")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", required=True, help="the merged extraction of pa_array")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        found = couplings(Path(args.extracted).read_text())
    except (OSError, ValueError) as error:
        print(f"carrier_lines: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(subcircuit(found, args.extracted))
    totals = {name: sum(value for pair, value in found.items() if name in pair) for name in LINES}
    print("wrote", args.out + ":", ", ".join(f"{name} {1e15 * value:.0f} fF" for name, value in totals.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
