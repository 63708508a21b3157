#!/usr/bin/env python3
"""Datasheet plots from the runs that signoff leaves in build/signoff."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import full_post  # noqa: E402
from polar_pa import raw  # noqa: E402

CARRIER_HZ = 2.44e9
CLOCK_S = 8 / CARRIER_HZ


def finish(figure, axes, out):
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(out)


def drain_plot(run, out):
    vectors = raw.read(run / "full.raw")
    time = raw.vector(vectors, "time")
    start = (full_post.FULL_WINDOW[0] + 0.5) * CLOCK_S
    inside = (time >= start) & (time <= start + 3 / CARRIER_HZ)
    shown = (time[inside] - start) * 1e12
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=110)
    axis.plot(shown, raw.vector(vectors, "v(xpa.dp)")[inside], label="dp")
    axis.plot(shown, raw.vector(vectors, "v(xpa.dn)")[inside], label="dn")
    axis.plot(shown, raw.vector(vectors, "v(xpa.xarray.xr0c0_gatep)")[inside], "--", label="switch gate, p side")
    axis.plot(shown, raw.vector(vectors, "v(rf_out)")[inside], label="rf_out")
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("V")
    axis.set_title(f"Drains at code 63, extracted array, {run.name}")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def columns(path, names):
    """Columns of a CSV file that a bench wrote, as arrays."""
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    return [np.array([float(row[name]) for row in rows]) for name in names]


def transfer_plot(runs, out):
    figure, (power, phase) = plt.subplots(2, 1, figsize=(6, 5), dpi=110, sharex=True)
    for run in runs:
        codes, pout, angle = columns(run / "codes.csv", ("code", "pout_dbm", "phase_deg"))
        upper = codes >= 8
        power.plot(codes[1:], pout[1:], ".-", label=run.name)
        phase.plot(codes[upper], angle[upper] - angle[-1], ".-", label=run.name)
    power.set_ylabel("output (dBm)")
    power.set_title("AM-AM and AM-PM through the decoder, extracted array")
    phase.set_ylabel("phase against code 63 (deg)")
    phase.set_xlabel("code")
    finish(figure, (power, phase), out)


def efficiency_plot(runs, out):
    figure, (power, efficiency) = plt.subplots(2, 1, figsize=(6, 5), dpi=110, sharex=True)
    for run in runs:
        codes, pout, drain = (values[1:] for values in columns(run / "codes.csv", ("code", "pout_dbm", "drain_mw")))
        power.plot(codes, pout, ".-", label=run.name)
        efficiency.plot(codes, 100 * 10 ** (pout / 10) / drain, ".-", label=run.name)
    power.set_ylabel("output (dBm)")
    power.set_title("Output and drain efficiency against code, extracted array")
    efficiency.set_ylabel("drain efficiency (%)")
    efficiency.set_xlabel("code")
    finish(figure, (power, efficiency), out)


def evm_plot(runs, out):
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=110)
    for run in runs:
        power, value = columns(run / "evm_backoff.csv", ("pout_avg_dbm", "evm_db"))
        axis.plot(power, value, "o-", label=run.name)
    axis.axhline(-28, color="grey", linestyle="--", linewidth=1)
    axis.set_xlabel("average output power (dBm)")
    axis.set_ylabel("EVM (dB)")
    axis.set_title("20 MHz 64-QAM OFDM EVM, model with the corner's table")
    finish(figure, (axis,), out)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", type=Path, help="a run folder of the full bench")
    parser.add_argument("--sweep", type=Path, nargs="*", default=[], help="run folders of the sweep bench")
    parser.add_argument("--model", type=Path, nargs="*", default=[], help="run folders of the model bench")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args()
    if args.full:
        drain_plot(args.full, args.out / "drain_full_code.png")
    if args.sweep:
        transfer_plot(args.sweep, args.out / "am_am_pm.png")
        efficiency_plot(args.sweep, args.out / "efficiency.png")
    if args.model:
        evm_plot(args.model, args.out / "evm.png")


if __name__ == "__main__":
    main()
