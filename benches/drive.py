#!/usr/bin/env python3
"""Carrier drive options side by side at one corner, on the drawn lines and the schematic cells."""

import argparse
import concurrent.futures
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import full_post  # noqa: E402
from polar_pa import measure, netlist, raw, reduced  # noqa: E402

CARRIER_HZ = 2.44e9
PERIOD_S = 1 / CARRIER_HZ
STOP_S = 12e-9
WINDOW_CYCLES = 8
CODES = (32, 63)
ROWS = 8
SPICE = netlist.ROOT / "spice"
LINES = netlist.ROOT / "build" / "carrier" / "carrier_lines.spice"
KEEPERS = re.compile(r"(?m)^XM[PN]X[34] .*\n")


@dataclass(frozen=True)
class Variant:
    keepers: bool = True
    tree_ohm: float | None = None
    line_pf: float | None = None
    row_buffer: tuple | None = None
    driver_n_um: float | None = None
    switch_um: float | None = None


# The drawn trees and lines, the trunk without its output keepers, a tree of 5 ohm and 1 pF a line
# with and without them, one cross-coupled inverter pair a row fed from the trunk, a stronger
# driver pull-down in the cell, and a wider switch.
VARIANTS = {
    "drawn": Variant(),
    "no_keepers": Variant(keepers=False),
    "tree": Variant(tree_ohm=5.0, line_pf=1.0),
    "tree_no_keepers": Variant(keepers=False, tree_ohm=5.0, line_pf=1.0),
    "rows": Variant(row_buffer=(26.4, 12.0)),
    "rows_large": Variant(row_buffer=(39.6, 18.0)),
    "driver": Variant(driver_n_um=9.0),
    "tree_driver": Variant(tree_ohm=5.0, line_pf=1.0, driver_n_um=9.0),
    "switch": Variant(switch_um=32.0),
    "switch_driver": Variant(switch_um=32.0, driver_n_um=9.0),
}

# Each row's p line comes from the trunk's n line through one inverter and the other way round, so
# a row adds one stage and keeps the phase. The keepers are a fifth of the inverters.
ROW_BUFFER = """.subckt row_buffer trunk_p trunk_n row_p row_n vdd vss
xmp1 row_p trunk_n vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={fp}
xmn1 row_p trunk_n vss vss sg13_lv_nmos w={wn}u l=0.13u ng={fn}
xmp2 row_n trunk_p vdd vdd sg13_lv_pmos w={wp}u l=0.13u ng={fp}
xmn2 row_n trunk_p vss vss sg13_lv_nmos w={wn}u l=0.13u ng={fn}
xkp1 row_p row_n vdd vdd sg13_lv_pmos w={kp:.2f}u l=0.13u ng=1
xkn1 row_p row_n vss vss sg13_lv_nmos w={kn:.2f}u l=0.13u ng=1
xkp2 row_n row_p vdd vdd sg13_lv_pmos w={kp:.2f}u l=0.13u ng=1
xkn2 row_n row_p vss vss sg13_lv_nmos w={kn:.2f}u l=0.13u ng=1
.ends row_buffer"""


def subcircuit(text, name):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\b.*?^\.ends\b[^\n]*", text)
    if not found:
        raise ValueError(f"no subcircuit {name}")
    return found[0]


def wire_ohms():
    """The drawn wires' resistances by name (busp, grid, treelop, ...), from pa_array_wires."""
    wires = (SPICE / "pa_array_wires.spice").read_text()
    found = {name: float(value) for name, value in re.findall(r"(?m)^x(\w+) \S+ \S+ Rparasitic r=([\d.]+)", wires)}
    if len(found) != 7:
        raise ValueError(f"pa_array_wires gives {len(found)} resistances, not 7")
    return found


def lines(line_pf):
    """The extracted lines as carrier_lines, or with every capacitor on lop and lon scaled to line_pf a line."""
    text = LINES.read_text()
    if line_pf is None:
        return text
    totals = {name: 0.0 for name in ("lop", "lon")}
    pattern = re.compile(r"(?m)^(x\S+) (\S+) (\S+) cparasitic c=([\d.]+)f$")
    for _, first, second, value in pattern.findall(text):
        for name in totals:
            if name in (first, second):
                totals[name] += float(value)

    def scale(found):
        line = next((name for name in totals if name in found.group(2, 3)), None)
        if line is None:
            return found[0]
        return f"{found[1]} {found[2]} {found[3]} cparasitic c={float(found[4]) * 1e3 * line_pf / totals[line]:.2f}f"

    return pattern.sub(scale, text)


def resized(unit, devices, width, finger_um):
    """The cell with the named NMOS at a new total width, in fingers of about finger_um."""
    for device in devices:
        unit, count = re.subn(rf"(?m)^({device} \S+ \S+ \S+ \S+ sg13_lv_nmos) w=\S+ l=(\S+) ng=\d+",
                              rf"\1 w={width:g}u l=\2 ng={round(width / finger_um)}", unit)
        if count != 1:
            raise ValueError(f"the cell's {device} was not found")
    return unit


def cells_text(cells, variant):
    """carrier_buf and pa_unit as the variant has them, under names of their own."""
    trunk = subcircuit(cells, "carrier_buf").replace("carrier_buf", "drive_trunk", 1)
    if not variant.keepers:
        trunk = KEEPERS.sub("", trunk)
    unit = subcircuit(cells, "pa_unit").replace("pa_unit", "drive_unit", 1)
    if variant.driver_n_um:
        unit = resized(unit, ("XM6", "XM20"), variant.driver_n_um, 3)
    if variant.switch_um:
        unit = resized(unit, ("XM8", "XM22"), variant.switch_um, 2)
    return reduced.grouped_cells(trunk + "\n" + unit)


def deck(header, cells, variant, code):
    ohms = wire_ohms()
    tree = {side: variant.tree_ohm or ohms["tree" + side] for side in ("lop", "lon")}
    top = f"""* polar_pa carrier drive option at code {code}
.include {header}
.include {cells}
{cells_text(Path(cells).read_text(), variant)}
{lines(variant.line_pf)}
{netlist.inline(SPICE / "pa_network.spice")}
{netlist.inline(SPICE / "pa_decap.spice")}

{netlist.sources(CARRIER_HZ)}

{netlist.RETURNS}

* trunk, bias, the pre-charge lines' drawn trees, drain buses and ground grid
xtrunk lo_p lo_n lop lon vdd vss ready prp prn drive_trunk
xbias vdd vcas vss vdd_pa vpre ready casc_bias
xtreeprp prpcell prp Rparasitic r={ohms['treeprp']}
xtreeprn prncell prn Rparasitic r={ohms['treeprn']}
xbusp dpcell dp Rparasitic r={ohms['busp']}
xbusn dncell dn Rparasitic r={ohms['busn']}
xgrid vsscell vss Rparasitic r={ohms['grid']}
xout dp dn vdd_pa rf_out vss vss_rf pa_network
rload rf_out 0 50
xdecap vdd vss pa_decap
ithreshold 0 threshold {{100n*24/0.13}}
xthreshold threshold threshold vss vss sg13_lv_nmos w=24u l=0.13u ng=12 m=1
"""
    enabled, disabled = code, ROWS * ROWS - code
    if variant.row_buffer is None:
        body = f"""rtreelop lopcell lop {tree['lop']}
xtreelon loncell lon Rparasitic r={tree['lon']}
xlines lopcell loncell prpcell prncell dpcell dncell vdd vcas vpre vsscell carrier_lines
xcell vdd lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell drive_unit
xon vdd lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell drive_unit m={enabled - 1}
xoff vsscell lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell drive_unit m={disabled}
"""
    else:
        # Half of each line's capacitance stays on the trunk's tree, and the rest is shared by the
        # row lines. The probed row holds its share of the enabled cells.
        width_p, width_n = variant.row_buffer
        row_on = round(enabled / ROWS)
        body = ROW_BUFFER.format(wp=width_p, wn=width_n, fp=max(1, round(width_p / 3.3)), fn=max(1, round(width_n / 3)),
                                 kp=width_p / 5, kn=width_n / 5) + f"""
xtreelop loptrunk lop Rparasitic r={tree['lop']}
xtreelon lontrunk lon Rparasitic r={tree['lon']}
xlines loptrunk lontrunk prpcell prncell dpcell dncell vdd vcas vpre vsscell carrier_lines_half
xrow loptrunk lontrunk lopcell loncell vdd vsscell row_buffer
xrowload lopcell loncell vsscell row_lines
xcell vdd lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell drive_unit
xon vdd lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell drive_unit m={row_on - 1}
xoff vsscell lopcell loncell prpcell prncell dpcell dncell vcas vpre vdd vsscell drive_unit m={ROWS - row_on}
xrows loptrunk lontrunk loprows lonrows vdd vsscell row_buffer m={ROWS - 1}
xrowsload loprows lonrows vsscell row_lines m={ROWS - 1}
xons vdd loprows lonrows prpcell prncell dpcell dncell vcas vpre vdd vsscell drive_unit m={enabled - row_on}
xoffs vsscell loprows lonrows prpcell prncell dpcell dncell vcas vpre vdd vsscell drive_unit m={disabled - ROWS + row_on}
"""
        half = lines(None).replace("carrier_lines", "carrier_lines_half")
        half = re.sub(r"c=([\d.]+)f", lambda found: f"c={float(found[1]) / 2:.2f}f", half)
        line_totals = {name: sum(float(value) for first, second, value in
                                 re.findall(r"(?m)^x\S+ (\S+) (\S+) cparasitic c=([\d.]+)f$", lines(None))
                                 if name in (first, second)) for name in ("lop", "lon")}
        body += half + "\n" + (f".subckt row_lines row_p row_n vss\n"
                               f"xcp row_p vss cparasitic c={line_totals['lop'] / 2 / ROWS:.2f}f m=1\n"
                               f"xcn row_n vss cparasitic c={line_totals['lon'] / 2 / ROWS:.2f}f m=1\n.ends row_lines\n")
    body = re.sub(r"(?m)^x\S+ .* m=0\n", "", body)
    return top + body + f"""
.control
set num_threads=1
save v(vdd) v(vsscell) v(lopcell) v(loncell) v(xcell.gatep) v(xcell.gaten) v(threshold) v(rf_out)
save i(vsupply) i(vsupply_pa)
tran 2p {STOP_S:.4g} 0 5p
set filetype=binary
write drive.raw
.endc
.end
"""


def figures(vectors, vdd):
    time = raw.vector(vectors, "time")
    stop = time[-1] - PERIOD_S / 2
    start = stop - WINDOW_CYCLES * PERIOD_S
    ground = raw.vector(vectors, "v(vsscell)")
    found = {}
    line = raw.vector(vectors, "v(lopcell)") - ground
    inside = (time >= start) & (time <= stop)
    found["line_low_v"], found["line_high_v"] = float(np.min(line[inside])), float(np.max(line[inside]))
    gates = {side: raw.vector(vectors, f"v(xcell.gate{side})") - ground for side in "pn"}
    for side, gate in gates.items():
        edges = full_post.edge_times(time, gate, start, stop)
        found[f"gate_{side}_low_v"], found[f"gate_{side}_high_v"] = edges["low_v"], edges["high_v"]
        found[f"gate_{side}_rise_ps"], found[f"gate_{side}_fall_ps"] = 1e12 * edges["rise"], 1e12 * edges["fall"]
    level = measure.mean(time, raw.vector(vectors, "v(threshold)"), start, stop)
    found["overlap_pct"] = 100 * full_post.overlap_fraction(time, gates["p"] + ground, gates["n"] + ground, ground,
                                                           level, start, stop)
    amplitude, _ = measure.fundamental(time, raw.vector(vectors, "v(rf_out)"), CARRIER_HZ, start, WINDOW_CYCLES)
    found["pout_dbm"] = measure.power_dbm(amplitude)
    drain_w = -vdd * measure.mean(time, raw.vector(vectors, "i(vsupply_pa)"), start, stop)
    found["de_pct"] = 100 * 10 ** (found["pout_dbm"] / 10) * 1e-3 / drain_w
    found["vdd_mw"] = -1e3 * vdd * measure.mean(time, raw.vector(vectors, "i(vsupply)"), start, stop)
    return found


def simulate(folder, text, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "drive.sp").write_text(text)
    with open(folder / "drive.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "drive.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or "simulation interrupted" in (folder / "drive.log").read_text(errors="replace").lower():
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode})")
    return figures(raw.read(folder / "drive.raw"), vdd)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--variants", nargs="*", default=list(VARIANTS))
    args = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"drive: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    runs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for name in args.variants:
            for code in CODES:
                text = deck(header, cells, VARIANTS[name], code)
                runs[pool.submit(simulate, folder / f"{name}_code{code}", text, vdd)] = (name, code)
        results = {}
        for done in concurrent.futures.as_completed(runs):
            try:
                results[runs[done]] = done.result()
            except (RuntimeError, OSError, raw.RawError, measure.MeasureError) as error:
                print(f"drive: {runs[done][0]} at code {runs[done][1]}: {error}", file=sys.stderr)
                return 1
    for (name, code), found in sorted(results.items()):
        for figure, value in found.items():
            print(f"{name}_code{code}_{figure} = {value:.6g}")
    print(f"cpu_minutes = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
