#!/usr/bin/env python3
"""Amplitude and phase spread of one unit cell in its array context, over fixed mismatch seeds."""

import argparse
import csv
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import measure, mismatch, raw  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, default=len(mismatch.SEEDS), help="seeds 1 to N")
    parser.add_argument("--code", type=int, default=mismatch.CODE)
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"unit_mismatch: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2

    seeds = range(1, args.seeds + 1)
    try:
        results = mismatch.run(header, cells, folder, seeds, args.code, args.jobs)
        figures = mismatch.summary(results)
    except (mismatch.SimulationError, OSError, raw.RawError, measure.MeasureError) as error:
        print(f"unit_mismatch: {error}", file=sys.stderr)
        return 1

    with open(folder / "seeds.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["seed", "amplitude_pct", "phase_deg", "cell_ma", "group_ma"])
        for seed in sorted(results):
            found = results[seed]
            table.writerow([seed, f"{100 * (found['amplitude'] - 1):.5f}", f"{found['phase_deg']:.5f}",
                            f"{1e3 * found['cell_a']:.6g}", f"{1e3 * found['group_a']:.6g}"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
