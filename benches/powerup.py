#!/usr/bin/env python3
"""Power-up with vdd first on the reduced circuit: code 63 out of reset while vdd_pa is still off, then vdd_pa."""

# The supplies ramp over at least 100 ns, which would cost about an hour of CPU on the whole
# circuit, so this bench runs the reduced circuit: the 63 enabled cells and the spare are two
# grouped pa_unit instances, and the decoder is its kit enable buffer driven from a source on vdd.

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import full_post  # noqa: E402
import reduced as reduced_bench  # noqa: E402
from polar_pa import measure, netlist, raw, reduced  # noqa: E402

CARRIER_HZ = reduced.CARRIER_HZ
CLOCK_S = reduced.CLOCK_S
CODE = 63
# At fast, 90 ns was the shortest ramp tried that kept the one-cycle means of vdd and vdd_pa
# under 1.26 V at both temperature ends; 75 ns gave 1.262 V on vdd_pa at -20 C.
RAMP_S = 100e-9
VDD_ON_S = 0.5e-9
ENABLE_AFTER_S = 1e-9  # the decoder out of reset once vdd is up
DRAIN_AFTER_S = 10e-9  # vdd_pa starts this long after vdd is up
SETTLE_S = 20e-9  # after vdd_pa is up; the detector's filter holds ready about 11 ns at fast
EDGE_S = 25e-12


def timing(ramp):
    """Moments of the sequence for a supply ramp of ramp seconds."""
    vdd_up = VDD_ON_S + ramp
    drain_on = vdd_up + DRAIN_AFTER_S
    return {"vdd_up": vdd_up, "enable": vdd_up + ENABLE_AFTER_S, "drain_on": drain_on,
            "drain_up": drain_on + ramp, "stop": drain_on + ramp + SETTLE_S}


def sources(ramp):
    moments = timing(ramp)
    period = 1 / CARRIER_HZ
    return f"""* supplies through package and bond wire, vdd first, each ramped over {ramp * 1e9:g} ns
vsupply supply 0 pwl(0 0 {VDD_ON_S:.6e} 0 {moments['vdd_up']:.6e} {{vdd}})
rfeed supply feed 0.1
lfeed feed vdd 1n
vsupply_pa supply_pa 0 pwl(0 0 {moments['drain_on']:.6e} 0 {moments['drain_up']:.6e} {{vdd}})
rfeed_pa supply_pa feed_pa 0.1
lfeed_pa feed_pa vdd_pa 1n

* carrier from the start, 50 ohm sources
* Their drivers sit on the vdd supply, so each is a unit waveform scaled by it.
vlo_p lo_p_unit 0 pulse(0 1 0 {EDGE_S:.3e} {EDGE_S:.3e} {period / 2 - EDGE_S:.6e} {period:.6e})
vlo_n lo_n_unit 0 pulse(1 0 0 {EDGE_S:.3e} {EDGE_S:.3e} {period / 2 - EDGE_S:.6e} {period:.6e})
blo_p lo_p_source 0 v=v(supply)*v(lo_p_unit)
blo_n lo_n_source 0 v=v(supply)*v(lo_n_unit)
rlo_p lo_p_source lo_p 50
rlo_n lo_n_source lo_n 50"""


def probes():
    return reduced_bench.probes() + [
        "v(lo_n)", "v(vdd_pa)", "v(vss)", "v(ready)", "v(vcas)",
        *(full_post.carrier_input_node(side, name, "") for side in "pn" for name in full_post.CARRIER_INPUT_NODES[side])]


def deck(header, cells, ramp):
    """The reduced circuit's deck with ramped supplies, a supply-scaled carrier and the enable after vdd."""
    moments = timing(ramp)
    text = reduced.deck(header, cells, CODE, stop_clocks=moments["stop"] / CLOCK_S, save=probes())
    if text.count(netlist.sources(CARRIER_HZ)) != 1:
        raise ValueError("the reduced circuit's deck no longer holds its supply block")
    text = text.replace(netlist.sources(CARRIER_HZ), sources(ramp))
    enable = (f"venable_unit enable_unit 0 pwl(0 0 {moments['enable']:.6e} 0 {moments['enable'] + 50e-12:.6e} 1)\n"
              "ben enable vss v=v(vdd,vss)*v(enable_unit)")
    text, count = re.subn(r"(?m)^ven enable .*$", lambda _: enable, text)
    if count != 1:
        raise ValueError("the reduced circuit's deck no longer holds its enable source")
    title = f"* polar_pa power-up on the reduced circuit (grouped cells), vdd first, code {CODE}"
    text = re.sub(r"\A\* .*", lambda _: title, text)
    return text.replace("write reduced.raw", "write powerup.raw")


def cycle_average_peak(time, values, start, stop, points_per_cycle=64):
    """Highest mean of values over one carrier cycle, for cycles that start in [start, stop - 1 cycle]."""
    grid = np.arange(start, stop, 1 / (points_per_cycle * CARRIER_HZ))
    if grid.size <= points_per_cycle or start < time[0] or stop > time[-1] + 1e-15:
        raise measure.MeasureError(f"no whole carrier cycle between {start:.4g} and {stop:.4g} s")
    averages = np.convolve(np.interp(grid, time, values), np.ones(points_per_cycle) / points_per_cycle, mode="valid")
    return float(np.max(averages))


def figures(vectors, ramp):
    """Lift and back current on vdd_pa while it is off, the detector, supply peaks, stress and the output."""
    time = raw.vector(vectors, "time")
    moments = timing(ramp)
    off = (time <= moments["drain_on"])
    if not np.any(off) or time[-1] < moments["stop"] - 1e-12:
        raise measure.MeasureError(f"the run ends at {time[-1]:.4g} s, before the sequence does")
    vdd_pa = raw.vector(vectors, "v(vdd_pa)")
    ready = raw.vector(vectors, "v(ready)")
    enable = raw.vector(vectors, "v(en)")
    supply = raw.vector(vectors, "v(supply)")
    vdd = raw.vector(vectors, "v(vdd)")
    before = (time >= moments["enable"] + 1e-9) & off
    half = 0.5 * supply[-1]
    rises = measure.crossings(time, ready, half, True, moments["vdd_up"])
    if not rises:
        raise measure.MeasureError("ready never rises after vdd is up")
    found = {
        "vdd_pa_lift_v": float(np.max(vdd_pa[off])),
        "vdd_pa_back_ma": 1e3 * float(np.max(raw.vector(vectors, "i(vsupply_pa)")[off])),
        "ready_low_v": float(np.max(ready[(time >= moments["vdd_up"]) & off])),
        "en63_high_v": float(np.min(enable[before])),
        "precharge_vsgp_v": float(np.max((raw.vector(vectors, "v(vpre)") - raw.vector(vectors, "v(xon.pregp)"))[off])),
        "precharge_vsgn_v": float(np.max((raw.vector(vectors, "v(vpre)") - raw.vector(vectors, "v(xon.pregn)"))[off])),
        "vdd_peak_v": float(np.max(vdd)),
        "vdd_pa_peak_v": float(np.max(vdd_pa)),
        "vdd_pa_average_peak_v": cycle_average_peak(time, vdd_pa, moments["drain_on"], moments["stop"]),
        "vdd_average_peak_v": cycle_average_peak(time, vdd, VDD_ON_S, moments["stop"]),
        "ready_rise_ns": 1e9 * (rises[0] - moments["drain_on"]),
    }
    if found["en63_high_v"] < 0.9 * supply[-1]:
        raise measure.MeasureError(f"the enable stands at {found['en63_high_v']:.3f} V while vdd_pa is off")

    stress = reduced_bench.stress(vectors)
    inputs = measure.largest_difference(time, [pair[1:] for pair in full_post.carrier_input_pairs(vectors, "")])
    found["hv_vds_max_v"] = stress["hv_vds_max_v"]
    found["lv_v_max_v"] = stress["lv_v_max_v"]
    found["lv_array_v_max_v"] = stress["lv_all_v_max_v"]
    found["lv_input_v_max_v"] = inputs
    found["lv_all_v_max_v"] = max(stress["lv_all_v_max_v"], inputs)

    stop = moments["stop"]
    start = stop - round(0.5 * CLOCK_S * CARRIER_HZ) / CARRIER_HZ
    amplitude, _ = measure.fundamental(time, raw.vector(vectors, "v(rf_out)"), CARRIER_HZ, start,
                                       round((stop - start) * CARRIER_HZ))
    found["pout_dbm"] = measure.power_dbm(amplitude)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--ramp-ns", type=float, default=RAMP_S * 1e9, help="each supply's ramp")
    args = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"powerup: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    ramp = args.ramp_ns * 1e-9
    try:
        small = folder / "cells_reduced.spice"
        small.write_text(netlist.without(Path(cells).read_text(), {"pa_array"}))
        (folder / "powerup.sp").write_text(deck(header, reduced.prepare(folder, small), ramp))
        with open(folder / "powerup.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", "powerup.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / "powerup.log").read_text(errors="replace").lower()
        if done.returncode != 0 or "timestep too small" in text or "simulation interrupted" in text:
            raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode})")
        found = figures(raw.read(folder / "powerup.raw"), ramp)
    except (ValueError, RuntimeError, OSError, raw.RawError, measure.MeasureError) as error:
        print(f"powerup: {error}", file=sys.stderr)
        return 1
    found["ramp_ns"] = args.ramp_ns
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
