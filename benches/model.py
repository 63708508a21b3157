#!/usr/bin/env python3
"""Model bench: block parameters, the corner's table, unit mismatch and eight codes on the whole circuit, then EVM."""

import argparse
import concurrent.futures
import csv
import math
import os
import resource
import sys
from pathlib import Path

# one thread a process, as for every simulation here
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep  # noqa: E402
from polar_pa import blocks, evm, measure, mismatch, model, netlist, raw, reduced  # noqa: E402

CARRIER_HZ = sweep.CARRIER_HZ
CLOCK_S = sweep.CLOCK_S
CODES = 63
# Falling, so that the first step is 0 to 63 and times the envelope as the published alignment was
AGREEMENT_CODES = (63, 52, 40, 32, 24, 16, 8, 4)
TABLE_STOP_CLOCKS = 1.5
ALIGNMENT_S = 3.58e-9  # published: the carrier's phase changes this long after the sampling clk edge
INPUT_EDGE_S = 25e-12  # lo_p's 0 to vdd edge in the benches
MISMATCH_DRAWS = 8
BACKOFFS_DB = (6, 7, 8, 9, 10, 11, 12)
PROBE = "xpa.xarray.xr0c0_gatep"


# eight codes on the whole circuit through the decoder

def agreement_plan():
    """Code changes, each code's settled window and the stop time."""
    codes = AGREEMENT_CODES
    changes = [(0.0, codes[0])] + [((index + 0.5) * CLOCK_S, code) for index, code in enumerate(codes) if index]
    windows = [(index + 3) * CLOCK_S - sweep.SETTLED_CYCLES / CARRIER_HZ for index in range(len(codes))]
    return changes, windows, (len(codes) + 2) * CLOCK_S + 20e-12


def agreement_deck(header, cells):
    design = sweep.top_level(cells)
    changes, _, end = agreement_plan()
    save = f"v(rf_out) v(lo_p) v(clk) v(supply) v(xpa.lop) v({PROBE})"
    # at the sweep's 10 ps step limit, which moved output here by at most 0.08 dB against 5 ps
    return sweep.deck(header, cells, design, changes, end, save=save, title="eight codes for the model")


def agreement_figures(vectors, vdd):
    """Output at each code in dBm, and the amplitude path's lag behind the carrier's at this corner."""
    time = raw.vector(vectors, "time")
    output = raw.vector(vectors, "v(rf_out)")
    _, windows, _ = agreement_plan()
    powers = {}
    for code, start in zip(AGREEMENT_CODES, windows):
        amplitude, _ = measure.fundamental(time, output, CARRIER_HZ, start, sweep.SETTLED_CYCLES)
        powers[code] = measure.power_dbm(amplitude)

    # envelope after the 0 to 63 step, as the full bench times the published alignment, and carrier
    # at code 63
    half = vdd / 2
    start = windows[AGREEMENT_CODES.index(CODES)]
    stop = start + sweep.SETTLED_CYCLES / CARRIER_HZ
    envelope = measure.envelope_delay(time, raw.vector(vectors, "v(clk)"), output, CARRIER_HZ, half, 2 * CLOCK_S,
                                      CLOCK_S, start, stop)
    carrier = measure.carrier_delay(time, raw.vector(vectors, "v(lo_p)"), raw.vector(vectors, "v(xpa.lop)"),
                                    raw.vector(vectors, f"v({PROBE})"), output, CARRIER_HZ, half, start, stop)
    return powers, CLOCK_S + envelope - carrier - ALIGNMENT_S


def run_agreement(folder, header, cells, vdd):
    vectors = sweep.run_segment(folder, agreement_deck(header, cells))
    return agreement_figures(vectors, vdd)


# the corner's table on the reduced circuit

def table_point(folder, header, cells, code):
    """Amplitude at rf_out and phase against lo_p of one code, from the operating point on."""
    blocks.run(folder, "reduced", reduced.deck(header, cells, code, stop_clocks=TABLE_STOP_CLOCKS, step_clocks=0))
    found = reduced.figures(raw.read(Path(folder) / "reduced.raw"), TABLE_STOP_CLOCKS)
    return found["amplitude_v"], found["phase_deg"]


def carrier_phase_noise(noise_v, vdd):
    """rms phase error a carrier edge, from the first stage's input-referred noise and lo_p's slope."""
    jitter = noise_v / (vdd / INPUT_EDGE_S)
    return 2 * math.pi * CARRIER_HZ * jitter


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--symbols", type=int, default=None, help="OFDM symbols (the model's own count if unset)")
    args = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as missing:
        print(f"model: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2

    # the reduced runs need no copy of the drawn array
    small = folder / "cells_reduced.spice"
    small.write_text(netlist.without(Path(cells).read_text(), {"pa_array"}))
    grouped = reduced.prepare(folder, small)
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        # the longest run first
        agreement = pool.submit(run_agreement, folder / "agreement", header, cells, vdd)
        unit = pool.submit(mismatch.run, header, small, folder / "mismatch", mismatch.SEEDS, mismatch.CODE, 2)
        points = {code: pool.submit(table_point, folder / "table" / f"code{code:02d}", header, grouped, code)
                  for code in range(1, CODES + 1)}
        try:
            on_resistance, current_limit = blocks.cell(folder / "blocks", header, small, vdd)
            drain = blocks.drain(folder / "blocks", header, cells)
            load, load_phase, efficiency = blocks.network(folder / "blocks", header, drain)
            noise = blocks.carrier_noise(folder / "blocks", header, small)
            table = {code: job.result() for code, job in points.items()}
            seeds = unit.result()
            measured, skew = agreement.result()
        except (RuntimeError, OSError, raw.RawError, measure.MeasureError) as error:
            for job in (agreement, unit, *points.values()):
                job.cancel()
            print(f"model: {error}", file=sys.stderr)
            return 1

    try:
        corner = model.Blocks(vdd=vdd, on_resistance=on_resistance, current_limit=current_limit, load=load,
                              load_phase=load_phase,
                              efficiency=efficiency).check()
        predicted = {code: model.output_dbm(code, corner) for code in AGREEMENT_CODES}
        error = model.largest_error_db(predicted, measured)
        spread = mismatch.summary(seeds)

        # code 0 holds every cell off, so the table starts at zero output with code 1's phase
        amplitude = np.array([0.0] + [table[code][0] for code in range(1, CODES + 1)])
        phase = np.array([table[1][1]] + [table[code][1] for code in range(1, CODES + 1)])
        amplitude_pct = np.array([100 * (seeds[seed]["amplitude"] - 1) for seed in sorted(seeds)])
        phase_deg = np.array([seeds[seed]["phase_deg"] for seed in sorted(seeds)])
        phase_noise = carrier_phase_noise(noise, vdd)
        options = {} if args.symbols is None else {"symbols": args.symbols}
        weights = [evm.draw_weights(amplitude_pct, phase_deg, CODES, seed=draw) for draw in range(1, MISMATCH_DRAWS + 1)]
        draws = [evm.evm_db(amplitude, phase, weights=draw, skew_s=skew, phase_noise_rad=phase_noise, **options)
                 for draw in weights]
        worst = weights[int(np.argmax(draws))]
        lookup = evm.evm_db(amplitude, phase, **options)
        curve, average = evm.evm_against_backoff(amplitude, phase, BACKOFFS_DB, weights=worst, skew_s=skew,
                                                 phase_noise_rad=phase_noise, **options)
    except (ValueError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    with open(folder / "table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "amplitude_v", "pout_dbm", "phase_deg"])
        for code in range(CODES + 1):
            pout = measure.power_dbm(amplitude[code]) if amplitude[code] > 0 else float("-inf")
            writer.writerow([code, f"{amplitude[code]:.6g}", f"{pout:.4f}", f"{phase[code]:.4f}"])
    with open(folder / "evm_backoff.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["backoff_db", "pout_avg_dbm", "evm_db"])
        for backoff, power, value in zip(BACKOFFS_DB, average, curve):
            writer.writerow([backoff, f"{power:.3f}", f"{value:.3f}"])
    with open(folder / "agreement.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "extracted_dbm", "model_dbm"])
        for code in AGREEMENT_CODES:
            writer.writerow([code, f"{measured[code]:.4f}", f"{predicted[code]:.4f}"])

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = {
        "evm_db": max(draws),
        "evm_lookup_db": lookup,
        "evm_draw_best_db": min(draws),
        "pout_error_db": abs(error),
        "pout_error_signed_db": error,
        "on_resistance_ohm": on_resistance,
        "current_limit_ma": 1e3 * current_limit,
        "drain_pf": 1e12 * drain,
        "load_ohm": load,
        "load_phase_deg": load_phase,
        "network_efficiency_pct": 100 * efficiency,
        "k0": model.k0(corner),
        "skew_ps": 1e12 * skew,
        "carrier_phase_noise_mrad": 1e3 * phase_noise,
        "code1_fraction_pct": 100 * amplitude[1] / amplitude[CODES],
        **spread,
        "cpu_minutes": (usage.ru_utime + usage.ru_stime) / 60,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
