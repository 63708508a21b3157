#!/usr/bin/env python3
"""Code sweep 0 to 63 through the decoder, in segments run side by side."""

import argparse
import concurrent.futures
import csv
import os
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import measure, netlist, raw  # noqa: E402

CARRIER_HZ = 2.44e9
CLOCK_S = 8 / CARRIER_HZ
SEGMENTS = 3
CODES = 64
LEAD_CLOCKS = 2
EDGE_S = 50e-12
SETTLED_CYCLES = 4  # the last half of each clock


def schedule(first, last):
    """Code changes, the start of each code's settled window, and the end of the run.

    The decoder samples on the rising edge and its enables follow one clock later. A code presented at the
    falling edge (n + 0.5) T therefore drives the cells from (n + 2) T to (n + 3) T, and we measure the last
    half of that clock. The code before first is held for two clocks of lead-in, and the run ends one clock
    after the last code is sampled.
    """
    codes = [max(first - 1, 0)] * LEAD_CLOCKS + list(range(first, last + 1))
    changes = [(0.0, codes[0])] + [((index + 0.5) * CLOCK_S, code) for index, code in enumerate(codes) if index >= LEAD_CLOCKS]
    windows = {}
    for index, code in enumerate(codes):
        if index >= LEAD_CLOCKS - 1:
            windows[code] = (index + 3) * CLOCK_S - SETTLED_CYCLES / CARRIER_HZ
    # 20 ps past the last window, so that the printed stop time never cuts it
    return changes, windows, (len(codes) + 2) * CLOCK_S + 20e-12


def bit_source(bit, changes, vdd_name="vdd"):
    points = [f"0 {{{vdd_name}*{(changes[0][1] >> bit) & 1}}}"]
    level = (changes[0][1] >> bit) & 1
    for time, code in changes[1:]:
        new = (code >> bit) & 1
        if new != level:
            points.append(f"{time:.6e} {{{vdd_name}*{level}}} {time + EDGE_S:.6e} {{{vdd_name}*{new}}}")
            level = new
    return f"vcode{bit} code{bit}_source 0 pwl({' '.join(points)})\nrcode{bit} code{bit}_source code{bit} 50"


def deck(header, cells, design, changes, end, save="v(rf_out) v(lo_p) v(supply_pa) i(vsupply_pa)", title="code sweep segment",
         step="10p"):
    codes = "\n".join(bit_source(bit, changes) for bit in range(6))
    return f"""* polar_pa {title}
.include {header}
.include {cells}
{design}

* The decoder's XSPICE devices set trtol to 1 for the whole run. 7 costs 35% less and moved every
* top step by under 4% and the AM-PM spread by 0.01 deg, against a uniform 0.4 deg of phase.
.option xtrtol=7

* The step limit is 10 ps. Against 5 ps it took about a third fewer time points, moved the AM-PM
* spread by -0.67, -0.34 and -0.09 deg at slow, fast and tt, and left every step rising. Back-off
* efficiency moved by -0.5 and +0.2 points at slow and fast, and at tt the code nearest 6 dB
* back-off moved from 14 to 13, at 21.0% against 22.0%.

{netlist.sources(CARRIER_HZ)}

{netlist.RETURNS}

* clock and reset, 50 ohm sources
vclk clk_source 0 pulse(0 {{vdd}} 0 50p 50p {CLOCK_S / 2 - 50e-12:.6e} {CLOCK_S:.6e})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 {CLOCK_S / 4:.6e} 0 {CLOCK_S / 4 + 50e-12:.6e} {{vdd}})
rrst rst_source rst_n 50

* codes on falling clock edges
{codes}

xpa vdd_pa vdd vss vss_rf lo_p lo_n clk rst_n code0 code1 code2 code3 code4 code5 rf_out polar_pa
rload rf_out 0 50

.control
save {save}
tran 2p {end:.6e} 0 {step}
set filetype=binary
write segment.raw
.endc
.end
"""


def top_level(cells):
    """polar_pa as one text, less the cells that signoff supplies (the drawn array among them), with
    the compiled decoder taken from the run folder, where run_segment links it."""
    design = netlist.inline(netlist.ROOT / "spice" / "polar_pa.spice")
    design = netlist.without(design, netlist.defined(Path(cells).read_text()))
    return design.replace(str(netlist.ROOT / "build" / "therm_dec.vvp"), "./therm_dec.vvp")


def run_segment(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "segment.sp").write_text(text)
    vvp = netlist.ROOT / "build" / "therm_dec.vvp"
    link = folder / "therm_dec.vvp"
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(vvp)
    with open(folder / "segment.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "segment.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / "segment.log").read_text(errors="replace")
    if done.returncode != 0 or "simulation interrupted" in text.lower():
        raise RuntimeError(f"ngspice failed in {folder} (exit {done.returncode})")
    # A missing compiled decoder is only a message, and would leave every cell off.
    if "Unable to open" in text:
        raise RuntimeError(f"{folder}: the decoder's compiled RTL was not found")
    return raw.read(folder / "segment.raw")


def code_figures(vectors, windows):
    """{code: (amplitude V, phase against the carrier in degrees, drain supply W)} over each settled window."""
    time = raw.vector(vectors, "time")
    out = raw.vector(vectors, "v(rf_out)")
    carrier = raw.vector(vectors, "v(lo_p)")
    drain = raw.vector(vectors, "v(supply_pa)") * raw.vector(vectors, "i(vsupply_pa)")
    found = {}
    for code, start in windows.items():
        amplitude, phase = measure.fundamental(time, out, CARRIER_HZ, start, SETTLED_CYCLES)
        _, reference = measure.fundamental(time, carrier, CARRIER_HZ, start, SETTLED_CYCLES)
        power = -measure.mean(time, drain, start, start + SETTLED_CYCLES / CARRIER_HZ)
        found[code] = (amplitude, measure.phase_difference(phase, reference), power)
    return found


def summary(per_code):
    missing = [code for code in range(CODES) if code not in per_code]
    if missing:
        raise measure.MeasureError(f"codes {missing} were not measured")
    amplitudes = [per_code[code][0] for code in range(CODES)]
    powers = {code: measure.power_dbm(per_code[code][0]) for code in range(1, CODES)}
    backoff = measure.backoff_code(powers, CODES - 1)
    amplitude, _, drain_w = per_code[backoff]
    return {
        "rising_steps": measure.rising_steps(amplitudes),
        "ampm_deg": measure.spread_deg([per_code[code][1] for code in range(32, CODES)]),
        "backoff_code": backoff,
        "de_backoff_pct": 100 * amplitude**2 / (2 * measure.LOAD_OHM) / drain_w,
        "pout_full_dbm": powers[CODES - 1],
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--segments", type=int, default=SEGMENTS)
    parser.add_argument("--jobs", type=int, default=SEGMENTS)
    args = parser.parse_args()
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, cells = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"sweep: {missing} is not set; run it through signoff", file=sys.stderr)
        return 2
    design = top_level(cells)
    bounds = [round(segment * CODES / args.segments) for segment in range(args.segments + 1)]
    plans = []
    for segment in range(args.segments):
        first, last = bounds[segment], bounds[segment + 1] - 1
        changes, windows, end = schedule(first, last)
        own = {code: start for code, start in windows.items() if first <= code <= last}
        plans.append((folder / f"segment{segment}", deck(header, cells, design, changes, end), own))
    per_code = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        runs = {pool.submit(run_segment, path, text): own for path, text, own in plans}
        for done in concurrent.futures.as_completed(runs):
            try:
                per_code |= code_figures(done.result(), runs[done])
            except (RuntimeError, OSError, raw.RawError, measure.MeasureError) as error:
                print(f"sweep: {error}", file=sys.stderr)
                return 1
    try:
        figures = summary(per_code)
    except measure.MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    with open(folder / "codes.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["code", "amplitude_v", "pout_dbm", "phase_deg", "drain_mw"])
        for code in range(CODES):
            amplitude, phase, drain_w = per_code[code]
            pout = measure.power_dbm(max(amplitude, 1e-12))
            table.writerow([code, f"{amplitude:.6g}", f"{pout:.4f}", f"{phase:.4f}", f"{1e3 * drain_w:.4f}"])
    figures["cpu_minutes"] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
