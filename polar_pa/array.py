"""Names of the array's probe nodes, as the benches save them, and the thin-oxide devices of a cell."""

import csv
from pathlib import Path

ROWS = COLUMNS = 8
TABLE = Path(__file__).resolve().parent.parent / "layout" / "array_map.csv"

# Terminals of every sg13_lv device of one cell side, as node names of the schematic. Names
# without a side letter are shared: en is the cell's enable, lo and pr are that side's carrier
# and pre-charge lines.
LV_DEVICES = {
    "nand pull-up, en": ("nand", "en", "vdd"),
    "nand pull-up, lo": ("nand", "lo", "vdd"),
    "nand stack, lo": ("nand", "lo", "stack", "vss"),
    "nand stack, en": ("stack", "en", "vss"),
    "driver": ("gate", "nand", "vdd", "vss"),
    "switch": ("source", "gate", "vss"),
    "pre-charge": ("source", "preg", "vpre", "vdd"),
    "delay copy, first": ("preb", "pr", "vdd", "vss"),
    "delay copy, second": ("preg", "preb", "vdd", "vss"),
    "carrier load": ("load", "en", "vdd"),
}
INNER = ("gate", "source", "nand", "stack", "preg", "preb", "load")


def inner(cell, name):
    """An inner net of a drawn cell: the extracted array is flat, and its labels join cell and net with _."""
    return f"{cell}_{name}"


def cells(prefix="xpa.xarray."):
    return [f"{prefix}xr{row}c{column}" for row in range(ROWS) for column in range(COLUMNS)]


def enables(prefix="xpa.xarray."):
    """{cell: bit}, bit 0 for the spare, from the bit-to-position table."""
    with open(TABLE, newline="") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return {f"{prefix}xr{row['row']}c{row['column']}": int(row["bit"]) for row in rows}


def lv_pairs(cell, side, node, enable, separator="_"):
    """Every pair of terminals of every thin-oxide device of one cell side, as (name, vector, vector).

    node(name) gives the waveform of a shared net (lo<side>, pr<side>, vdd, vss or vpre) or of an inner
    net (cell, separator, name and side joined), and enable is the cell's own enable.
    """
    shared = {"en": enable, "lo": node(f"lo{side}"), "pr": node(f"pr{side}"),
              "vdd": node("vdd"), "vss": node("vss"), "vpre": node("vpre")}
    pairs = []
    for device, terminals in LV_DEVICES.items():
        waves = [shared[name] if name in shared else node(f"{cell}{separator}{name}{side}") for name in terminals]
        for first in range(len(terminals)):
            for second in range(first + 1, len(terminals)):
                pairs.append((f"{cell} {device} {side}: {terminals[first]}-{terminals[second]}", waves[first], waves[second]))
    return pairs
