#!/usr/bin/env python3
"""Bit-to-position table of the unit-cell array, and the array netlist written from it."""

import argparse
import csv
import sys

ROWS = COLUMNS = 8
CELLS = 63


def reversed_bits(value, width):
    return int(format(value, f"0{width}b")[::-1], 2)


def positions():
    """Bits 2m-1 and 2m sit point-symmetric about the grid centre, so a linear gradient cancels in each pair.

    The pairs walk the left half in bit-reversed row and column order, so consecutive pairs land far apart.
    """
    half = []
    for index in range(ROWS * COLUMNS // 2):
        row = reversed_bits(index % ROWS, 3)
        column = reversed_bits(index // ROWS, 2)
        half.append((row, column))
    placed = []
    for row, column in half:
        placed.append((row, column))
        placed.append((ROWS - 1 - row, COLUMNS - 1 - column))
    return placed


def table():
    """Rows of (name, bit, row, column); bit 0 is the spare, held off."""
    rows = []
    for index, (row, column) in enumerate(positions()):
        bit = index + 1
        rows.append(("spare" if bit > CELLS else f"bit{bit}", bit if bit <= CELLS else 0, row, column))
    return rows


def write_table(path):
    with open(path, "w", newline="") as handle:
        handle.write("# written by tools/array_map.py --write-table; the layout script and the array netlist read it\n")
        out = csv.writer(handle)
        out.writerow(["name", "bit", "row", "column"])
        out.writerows(table())


def read_table(path):
    with open(path, newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = [(row["name"], int(row["bit"]), int(row["row"]), int(row["column"])) for row in csv.DictReader(lines)]
    places = {(row, column) for _, _, row, column in rows}
    bits = sorted(bit for _, bit, _, _ in rows if bit)
    if len(rows) != ROWS * COLUMNS or len(places) != len(rows) or bits != list(range(1, CELLS + 1)):
        raise SystemExit(f"{path}: the table must place bits 1 to {CELLS} and one spare on distinct grid positions")
    return rows


def write_netlist(rows, path, source):
    enables = " ".join(f"en{bit}" for bit in range(1, CELLS + 1))
    lines = [
        f"* pa_array: written by tools/array_map.py from {source}; edit the table, not this file",
        f".subckt pa_array {enables} lop lon prp prn dp dn vcas vpre vdd vss",
        "",
        "* unit cells, named by grid position",
    ]
    for name, bit, row, column in rows:
        enable = f"en{bit}" if bit else "vss"
        lines.append(f"xr{row}c{column} {enable} lop lon prp prn dp dn vcas vpre vdd vss pa_unit")
    lines.append(".ends pa_array")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-table", metavar="CSV")
    parser.add_argument("--netlist", metavar="SPICE")
    parser.add_argument("--table", metavar="CSV", default="layout/array_map.csv")
    args = parser.parse_args()
    if args.write_table:
        write_table(args.write_table)
    if args.netlist:
        write_netlist(read_table(args.table), args.netlist, args.table)
    if not (args.write_table or args.netlist):
        parser.print_help()
        sys.exit(2)


if __name__ == "__main__":
    main()
