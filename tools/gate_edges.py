#!/usr/bin/env python3
"""Switch-gate and carrier edges of the enabled cells at low codes and at back-off, on the reduced circuit."""

# doc/gate_edges.png comes from `make gate-edges`, the bench gate_edges of benches/crossed.toml at its
# corner slow_hot. Each code steps in from code 0 at one clock and runs to four.

import argparse
import concurrent.futures
import os
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import measure, raw, reduced  # noqa: E402

CARRIER_HZ = reduced.CARRIER_HZ
CODES = (1, 13, 17, 63)
SHOWN = (1, 17, 63)
STOP_CLOCKS = 4.0
WINDOW_CYCLES = 8
PROBES = ("v(xon.gatep)", "v(lopcell)", "v(vdd)")
NODES = {"gate": "v(xon.gatep)", "lop": "v(lopcell)"}


def simulate(folder, header, cells, code):
    run = folder / f"code{code}"
    run.mkdir(parents=True, exist_ok=True)
    grouped = reduced.prepare(run, cells)
    (run / "reduced.sp").write_text(reduced.deck(header, grouped, code, stop_clocks=STOP_CLOCKS, save=PROBES))
    with open(run / "reduced.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "reduced.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
    text = (run / "reduced.log").read_text(errors="replace").lower()
    if done.returncode != 0 or "timestep too small" in text or not (run / "reduced.raw").exists():
        raise RuntimeError(f"ngspice failed in {run} (exit {done.returncode})")


def edge_times(time, values, start, stop):
    """Low and high levels, and mean 20 to 80% rise and fall times, over the window.

    The levels are the waveform's own extremes, not the rails, because at low codes the switch gate
    and lopcell stop short of vdd and would give no 80% crossing at all.
    """
    inside = (time >= start) & (time <= stop)
    bottom, top = float(np.min(values[inside])), float(np.max(values[inside]))
    low, high = bottom + 0.2 * (top - bottom), bottom + 0.8 * (top - bottom)
    found = {"low_v": bottom, "high_v": top}
    for edge, rising, first, second in (("rise", True, low, high), ("fall", False, high, low)):
        begins = measure.crossings(time, values, first, rising, start, stop - 1 / CARRIER_HZ)
        ends = measure.crossings(time, values, second, rising, start, stop)
        spans = [min(end for end in ends if end > begin) - begin for begin in begins if any(end > begin for end in ends)]
        if not spans:
            raise measure.MeasureError(f"no {edge} edges between {start:.4g} and {stop:.4g} s")
        found[f"{edge}_ps"] = 1e12 * float(np.mean(spans))
    return found


def figures(vectors):
    time = raw.vector(vectors, "time")
    stop = STOP_CLOCKS * reduced.CLOCK_S
    start = stop - WINDOW_CYCLES / CARRIER_HZ
    found = {}
    for name, node in NODES.items():
        for key, value in edge_times(time, raw.vector(vectors, node), start, stop).items():
            found[f"{name}_{key}"] = value
    power = reduced.figures(vectors, STOP_CLOCKS)
    found["pout_dbm"] = measure.power_dbm(power["amplitude_v"])
    found["de_pct"] = 100 * power["amplitude_v"] ** 2 / (2 * measure.LOAD_OHM) / power["drain_w"]
    return found


def one_cycle(vectors):
    """Time from the last whole carrier cycle's rising lo_p edge, in ps, and the switch gate over that cycle."""
    time = raw.vector(vectors, "time")
    carrier = raw.vector(vectors, "v(lo_p)")
    stop = STOP_CLOCKS * reduced.CLOCK_S
    half = 0.5 * measure.mean(time, raw.vector(vectors, "v(vdd)"), stop - 1 / CARRIER_HZ, stop)
    edges = measure.crossings(time, carrier, half, True, stop - 3 / CARRIER_HZ, stop - 1 / CARRIER_HZ)
    if not edges:
        raise measure.MeasureError("no rising lo_p edge in the last cycles")
    grid = edges[-1] + np.linspace(0.0, 1 / CARRIER_HZ, 200)
    return 1e12 * (grid - edges[-1]), np.interp(grid, time, raw.vector(vectors, "v(xon.gatep)"))


def draw(waves, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.0), dpi=100)
    for code in SHOWN:
        shown, gate = one_cycle(waves[code])
        axis.plot(shown, gate, label=f"code {code}")
    axis.set_xlabel("time from the rising lo_p edge (ps)")
    axis.set_ylabel("V")
    axis.set_title("Enabled switch gate, slow corner at 85 C, reduced circuit", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", type=Path, help="the runs, one codeN folder each")
    parser.add_argument("--simulate", action="store_true", help="make the runs first, as a signoff command bench")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--plot", type=Path, default=Path(__file__).resolve().parent.parent / "doc" / "gate_edges.png")
    args = parser.parse_args()
    folder = args.folder
    if args.simulate:
        try:
            folder = Path(os.environ["SIGNOFF_DIR"])
            header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        except KeyError as missing:
            print(f"gate_edges: {missing} is not set; run it through signoff", file=sys.stderr)
            return 2
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            runs = [pool.submit(simulate, folder, header, cells, code) for code in CODES]
            try:
                for run in runs:
                    run.result()
            except (RuntimeError, OSError) as error:
                print(f"gate_edges: {error}", file=sys.stderr)
                return 1
    if folder is None:
        parser.error("give the folder of the runs, or --simulate under signoff")

    try:
        waves = {code: raw.read(folder / f"code{code}" / "reduced.raw") for code in CODES}
        found = {code: figures(vectors) for code, vectors in waves.items()}
        draw(waves, args.plot)
    except (OSError, raw.RawError, measure.MeasureError) as error:
        print(f"gate_edges: {error}", file=sys.stderr)
        return 1
    for code, values in found.items():
        for name, value in values.items():
            print(f"{name}_code{code} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
