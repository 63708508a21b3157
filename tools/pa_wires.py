#!/usr/bin/env python3
"""Series resistance of the array's drain buses, vss grid and carrier trees, from the drawn geometry.

The layout script writes the widths, lengths and via regions that it drew to a geometry file. This
script takes the kit's sheet and via resistances from its Magic extraction rules and writes the
power-equivalent resistance of each path, with the current shared equally by the cells that it
feeds, as kit Rparasitic elements in pa_array_wires. The extraction brings the capacitance.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/magic"
LAYERS = {"metal3": 3, "metal4": 4, "metal5": 5, "metal6": 6, "metal7": 7}


def kit_values():
    """Sheet resistance (ohm a square) of metals 1 to 7, resistance of one cut of via1 to via6, and the cut arrays."""
    text = (KIT / "ihp-sg13g2-extract.tech").read_text()
    first = text.split("variants (hrhc)")[0]
    sheet = {int(m[1]): int(m[2]) / 1000 for m in re.finditer(r"^\s*resist \(allm(\d)\)/metal\d\s+(\d+)", first, re.M)}
    cut = {int(m[1]): int(m[2]) / 1000 for m in re.finditer(r"^\s*contact via(\d)\s+(\d+)", first, re.M)}
    cif = (KIT / "ihp-sg13g2-cifout.tech").read_text()
    grid = {}
    for m in re.finditer(r"^\s*layer VIA(\d)\s+via\d\s*\n(?:\s*and-not[^\n]*\n)*\s*squares-grid (\d+) (\d+) (\d+)", cif, re.M):
        grid.setdefault(int(m[1]), tuple(int(v) / 1000 for v in m.group(2, 3, 4)))
    if not all(k in sheet for k in range(1, 8)) or not all(k in cut and k in grid for k in range(2, 7)):
        raise SystemExit(f"could not read the sheet and via resistances from {KIT}")
    return sheet, cut, grid


def read_geometry(path):
    values, vias = {}, {}
    for line in Path(path).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, *rest = line.split()
        if key.startswith("via_"):
            vias.setdefault(key[4:], []).append((int(rest[0]), float(rest[1]), float(rest[2])))
        else:
            values[key] = [float(v) for v in rest] if len(rest) > 1 else float(rest[0])
    return values, vias


class Kit:
    def __init__(self):
        self.sheet, self.cut, self.grid = kit_values()

    def wire(self, metal, length, width):
        return self.sheet[metal] * length / width

    def cuts(self, level, width, height):
        border, size, space = self.grid[level]
        count = [max(1, math.floor((side - 2 * border + space) / (size + space) + 1e-9)) for side in (width, height)]
        return count[0] * count[1]

    def via(self, level, width, height):
        return self.cut[level] / self.cuts(level, width, height)

    def regions(self, regions):
        """Resistance of via regions of one path, the regions of one level in parallel."""
        levels = {}
        for level, width, height in regions:
            levels[level] = levels.get(level, 0) + self.cuts(level, width, height)
        return sum(self.cut[level] / count for level, count in levels.items())


def taps(positions, end):
    """Power-equivalent length factor of a line fed equally at positions and drained at end: sum of L (I/I_total)^2."""
    ordered = sorted(positions, key=lambda p: abs(p - end), reverse=True)
    total, carried, last = 0.0, 0, ordered[0]
    for k, position in enumerate(ordered):
        total += abs(position - last) * (carried / len(ordered)) ** 2
        carried, last = k + 1, position
    return total + abs(end - last)


def drain(kit, g, vias, side):
    width, height, rows, columns = g["cell_width"], g["cell_height"], int(g["rows"]), int(g["columns"])
    strap = g["drain_strap_width"]
    trunk_y = (g["dp_trunk"] if side == "p" else g["dn_trunk"]) + g["trunk_width"] / 2
    rows_y = [(r + 1) * height + g["drain_tap"] for r in range(rows)]
    column = kit.wire(6, taps(rows_y, trunk_y), strap)
    middle = (columns / 2 + 1) * width
    centre = g["drain_strap_left"] + strap / 2
    xs = [(c + 1) * width + (centre if side == "p" else width - centre) for c in range(columns)]
    trunk = sum(kit.wire(7, taps([x for x in xs if (x < middle) == left], middle), g["trunk_width"]) / 4
                for left in (True, False))
    strap_vias = kit.via(6, strap, g["trunk_width"] - 1.0)
    stack = kit.regions(vias["drain"])
    lead, wide = g["lead_width"], g["wide_lead_width"]
    start, summit = g[f"lead_start_d{side}"], g[f"summit_d{side}"]
    out = (kit.via(6, lead, g["trunk_width"] - 1.0) + kit.wire(6, start - trunk_y, lead)
           + kit.via(6, wide, 8.0) + kit.wire(7, summit - start - 4.5, wide))
    cells = rows * columns
    return stack / cells + (column + strap_vias) / columns + trunk + out


def vss(kit, g, vias):
    width, height, rows, columns = g["cell_width"], g["cell_height"], int(g["rows"]), int(g["columns"])
    trunk_y = g["vss_trunk_top"] - g["vss_trunk_width"] / 2
    rows_y = [(r + 1) * height + g["vss_tap"] for r in range(rows)]
    column = kit.wire(7, taps(rows_y, trunk_y), g["vss_strap_width"])
    middle = (columns / 2 + 1) * width
    xs = [(c + 1.5) * width for c in range(columns)]
    trunk = sum(kit.wire(6, taps([x for x in xs if (x < middle) == left], middle), g["vss_trunk_width"]) / 4
                for left in (True, False))
    strap_vias = kit.via(6, g["vss_strap_width"] - 0.2, g["vss_trunk_width"] - 1.0)
    side = kit.regions(vias["vss"]) + kit.wire(3, g["vss_bar_length"], g["vss_bar_width"])
    cells = rows * columns
    return side / cells + (column + strap_vias) / columns + trunk


def carrier(kit, g, vias, net):
    """An H-tree: level k carries 1/2^k of the current in each half of its 2^k segments.

    lop and lon are two half trees whose first level (k = 1) is fed at its middle by a TopMetal2
    riser each, from a TopMetal1 bus fed at its middle; prp and prn are one tree whose root is
    brought down to a TopMetal2 lead."""
    lengths, widths = g[f"tree_levels_{net}"], g[f"tree_widths_{net}"]
    fed = f"carrier_bus_{net}" in g
    first = 1 if fed else 0
    total = 0.0
    for n, (length, width) in enumerate(zip(lengths, widths)):
        k = n + first
        metal = 5 if k % 2 == 0 else 4
        total += kit.wire(metal, length, width) / 2 ** (k + 2)
        if n + 1 < len(lengths):
            total += kit.via(4, widths[n + 1], width) / 2 ** (k + 1)
        else:
            total += kit.via(3, width, g["line_width"]) / 2 ** (k + 1)
    if fed:
        bus, bus_width = g[f"carrier_bus_{net}"]
        riser, riser_width = g[f"carrier_riser_{net}"]
        stub, stub_width = g[f"carrier_stub_{net}"]
        # the via lists hold both nodes and both feet, which share the current
        total += kit.wire(6, bus, bus_width) / 4 + kit.regions(vias[f"foot_{net}"])
        total += kit.wire(7, riser, riser_width) / 2 + kit.regions(vias[f"node_{net}"])
        total += kit.wire(5, stub, stub_width) / 2
        return total
    stub, lead = g[f"carrier_root_{net}"]
    tw = widths[0]
    total += kit.via(4, tw, tw) + kit.wire(4, stub, tw) + kit.regions(vias[f"root_{net}"])
    total += kit.wire(7, lead, g["carrier_lead_width"])
    total += kit.wire(7, g["carrier_lead_jog"], 2.0)
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--geometry", default="build/layout/pa_array_geometry.txt")
    parser.add_argument("--out", default="spice/pa_array_wires.spice")
    args = parser.parse_args()
    kit = Kit()
    g, vias = read_geometry(args.geometry)
    values = {"busp": drain(kit, g, vias, "p"), "busn": drain(kit, g, vias, "n"), "grid": vss(kit, g, vias)}
    values |= {f"tree{net}": carrier(kit, g, vias, net) for net in ("lop", "lon", "prp", "prn")}
    pairs = {"busp": "dpcell dp", "busn": "dncell dn", "grid": "vsscell vss", "treelop": "lopcell lop",
             "treelon": "loncell lon", "treeprp": "prpcell prp", "treeprn": "prncell prn"}
    lines = [
        "* pa_array_wires: written by tools/pa_wires.py from the drawn array (layout/pa_array.tcl); do not edit",
        "* Series resistance of the drain buses, the vss grid and the four carrier trees at 27 C, from the",
        "* drawn widths, lengths and via arrays with the kit's sheet and via resistances, each the resistance",
        "* that dissipates the path's power when the cells share its current equally. The extracted array",
        "* brings the capacitance.",
        "",
        ".subckt pa_array_wires dpcell dp dncell dn vsscell vss lopcell lop loncell lon prpcell prp prncell prn",
        *(f"x{name} {pairs[name]} Rparasitic r={value:.4g}" for name, value in values.items()),
        ".ends pa_array_wires",
        "",
    ]
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}: " + ", ".join(f"{name} {value:.3g} ohm" for name, value in values.items()))


if __name__ == "__main__":
    sys.exit(main())
