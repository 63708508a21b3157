#!/usr/bin/env python3
"""Drain efficiency at the codes around 6 dB back-off, whole circuit through the decoder."""

import argparse
import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import sweep  # noqa: E402
from polar_pa import measure, netlist, raw  # noqa: E402

CARRIER_HZ = sweep.CARRIER_HZ
CLOCK_S = sweep.CLOCK_S
FULL_CODE = 63
LEAD_CLOCKS = 2
CLOCKS_PER_CODE = 2
FULL_CLOCKS = 3
BACKOFF_DB = 6.0

# The codes around 6 dB back-off at ss, 1.14 V and 85 C on the drawn array, rising. The bench fails
# when the code nearest 6 dB back-off is not bracketed by them, so a design change that moves it
# shows.
CODES = (21, 22, 23)
SAVE = "v(rf_out) v(lo_p) v(supply) v(supply_pa) i(vsupply) i(vsupply_pa)"


def plan(codes):
    """Code changes, the start of each code's reading and the stop time.

    A large step rings the vdd_pa feed against the centre-tap decoupling for about two clocks, and a
    reading 1.5 clocks after a step from 63 to 19 came out about 0.3 dB and 3 points above the trend
    of the codes under it. So the codes
    rise one at a time from a lead-in one code below the first, each held two clocks, and code 63
    comes last for three. As in the sweep, a code presented at the falling edge (n + 0.5) T drives
    the cells from (n + 2) T, and we read the last half of its last clock.
    """
    codes = list(codes)
    if not codes or any(second != first + 1 for first, second in zip(codes, codes[1:])) or not 1 <= codes[0] < codes[-1] < FULL_CODE:
        raise ValueError(f"codes {codes} must be two or more consecutive rising codes under {FULL_CODE}")
    clocks = [codes[0] - 1] * LEAD_CLOCKS + [code for code in codes for _ in range(CLOCKS_PER_CODE)] + [FULL_CODE] * FULL_CLOCKS
    changes = [(0.0, clocks[0])] + [((index + 0.5) * CLOCK_S, code) for index, code in enumerate(clocks)
                                    if index and code != clocks[index - 1]]
    windows = {}
    for index, code in enumerate(clocks[LEAD_CLOCKS:], start=LEAD_CLOCKS):
        if index + 1 == len(clocks) or clocks[index + 1] != code:
            windows[code] = (index + 3) * CLOCK_S - sweep.SETTLED_CYCLES / CARRIER_HZ
    return changes, windows, (len(clocks) + 2) * CLOCK_S + 20e-12


def code_figures(vectors, windows):
    """{code: (amplitude V, drain supply W, core supply W)} over each reading."""
    time = raw.vector(vectors, "time")
    output = raw.vector(vectors, "v(rf_out)")
    drain = raw.vector(vectors, "v(supply_pa)") * raw.vector(vectors, "i(vsupply_pa)")
    core = raw.vector(vectors, "v(supply)") * raw.vector(vectors, "i(vsupply)")
    found = {}
    for code, start in windows.items():
        stop = start + sweep.SETTLED_CYCLES / CARRIER_HZ
        amplitude, _ = measure.fundamental(time, output, CARRIER_HZ, start, sweep.SETTLED_CYCLES)
        drain_w, core_w = -measure.mean(time, drain, start, stop), -measure.mean(time, core, start, stop)
        if drain_w <= 0 or core_w <= 0:
            raise measure.MeasureError(f"code {code}: the supplies deliver {drain_w} W to the drains and {core_w} W to the core")
        found[code] = (amplitude, drain_w, core_w)
    return found


def summary(per_code):
    """The code nearest 6 dB under code 63 and its efficiencies, with every code's figures beside them."""
    if FULL_CODE not in per_code or len(per_code) < 2:
        raise measure.MeasureError(f"the readings hold codes {sorted(per_code)}, without code {FULL_CODE} and others")
    powers = {code: measure.power_dbm(amplitude) for code, (amplitude, _, _) in per_code.items()}
    target = powers[FULL_CODE] - BACKOFF_DB
    lowest, highest = min(code for code in per_code if code != FULL_CODE), max(code for code in per_code if code != FULL_CODE)
    if not powers[lowest] <= target <= powers[highest]:
        raise measure.MeasureError(f"{target:.2f} dBm, 6 dB under code {FULL_CODE}, lies outside codes {lowest} to {highest} "
                                   f"({powers[lowest]:.2f} to {powers[highest]:.2f} dBm)")
    backoff = measure.backoff_code(powers, FULL_CODE, BACKOFF_DB)
    figures = {"backoff_code": backoff, "pout_full_dbm": powers[FULL_CODE]}
    for code, (amplitude, drain_w, core_w) in sorted(per_code.items()):
        pout_w = amplitude**2 / (2 * measure.LOAD_OHM)
        if code == backoff:
            figures["de_backoff_pct"] = 100 * pout_w / drain_w
            figures["de_all_backoff_pct"] = 100 * pout_w / (drain_w + core_w)
            figures["backoff_db"] = powers[FULL_CODE] - powers[code]
        figures[f"pout_dbm_code{code}"] = powers[code]
        figures[f"de_pct_code{code}"] = 100 * pout_w / drain_w
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", type=int, nargs="+", default=list(CODES), help="consecutive rising codes, read before code 63")
    args = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"backoff: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    design = sweep.top_level(cells)
    try:
        changes, windows, end = plan(args.codes)
        text = sweep.deck(header, cells, design, changes, end, save=SAVE, title="drain efficiency around 6 dB back-off")
        figures = summary(code_figures(sweep.run_segment(folder / "codes", text), windows))
    except (ValueError, RuntimeError, OSError, raw.RawError, measure.MeasureError) as error:
        print(f"backoff: {error}", file=sys.stderr)
        return 1
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_minutes"] = (usage.ru_utime + usage.ru_stime) / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
