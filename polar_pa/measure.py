"""Figures of the RF-DAC taken from transient waveforms."""

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

LOAD_OHM = 50.0

# A DC power reading waits this long after the last enable step, so that the supplies' ring has died
SETTLE_S = 16e-9


class MeasureError(ValueError):
    pass


def _window(time, start, stop):
    if not (np.all(np.isfinite([start, stop])) and stop > start):
        raise MeasureError(f"an empty window from {start} to {stop}")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")


def mean(time, values, start, stop):
    """Time average over [start, stop], trapezoidal on the simulator's own points."""
    _window(time, start, stop)
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def fundamental(time, values, frequency, start, cycles, points_per_cycle=256):
    """Amplitude and phase (degrees, cosine reference at t = 0) of the component at frequency over whole cycles."""
    if cycles < 1 or frequency <= 0:
        raise MeasureError("a fundamental needs at least one whole cycle")
    stop = start + cycles / frequency
    _window(time, start, stop)
    count = int(cycles * points_per_cycle)
    grid = start + (np.arange(count) + 0.5) * (stop - start) / count
    samples = np.interp(grid, time, values)
    phasor = 2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))
    return float(abs(phasor)), float(math.degrees(math.atan2(phasor.imag, phasor.real)))


def power_dbm(amplitude, load=LOAD_OHM):
    if amplitude <= 0:
        raise MeasureError(f"no output (amplitude {amplitude})")
    return 10.0 * math.log10(amplitude**2 / (2.0 * load) / 1e-3)


def phase_difference(phase, reference):
    """phase - reference, wrapped into (-180, 180]."""
    difference = (phase - reference) % 360.0
    return difference - 360.0 if difference > 180.0 else difference


def rising_steps(amplitudes):
    """How many steps from each code to the next raise the amplitude."""
    values = np.asarray(amplitudes, dtype=float)
    if values.size < 2 or not np.all(np.isfinite(values)):
        raise MeasureError("a code sweep needs two or more finite amplitudes")
    return int(np.sum(np.diff(values) > 0))


def spread_deg(phases):
    """Peak-to-peak of a set of phases, taken about their circular mean so that a wrap at 180 degrees does not count."""
    values = np.asarray(phases, dtype=float)
    if values.size < 1 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite phases")
    centre = math.degrees(math.atan2(np.mean(np.sin(np.radians(values))), np.mean(np.cos(np.radians(values)))))
    offsets = [phase_difference(value, centre) for value in values]
    return float(max(offsets) - min(offsets))


def backoff_code(powers_dbm, full_code, backoff_db=6.0):
    """The code whose output power lies nearest backoff_db under the full code's; the lower code wins a tie."""
    full = powers_dbm[full_code]
    candidates = sorted(code for code in powers_dbm if code != full_code)
    if not candidates:
        raise MeasureError("no codes besides the full code")
    return min(candidates, key=lambda code: (abs(powers_dbm[code] - (full - backoff_db)), code))


def largest_difference(time, pairs, start=None, stop=None):
    """The largest |a - b| over every pair of waveforms and every point in [start, stop]."""
    if not pairs:
        raise MeasureError("no waveforms to compare")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    _window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    worst = 0.0
    for first, second in pairs:
        worst = max(worst, float(np.max(np.abs(first[inside] - second[inside]))))
    return worst


def crossings(time, values, level, rising=True, start=None, stop=None):
    """Times where values cross level in the given direction, linearly interpolated."""
    above = values > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    found = []
    for index in edges:
        t0, t1, v0, v1 = time[index], time[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if (start is None or moment >= start) and (stop is None or moment <= stop):
            found.append(float(moment))
    return found


def envelope(time, values, frequency, moments, points_per_cycle=64):
    """Amplitude of the component at frequency over one cycle centred on each moment."""
    period = 1.0 / frequency
    offsets = (np.arange(points_per_cycle) + 0.5) / points_per_cycle * period - period / 2
    result = []
    for moment in moments:
        grid = moment + offsets
        if grid[0] < time[0] or grid[-1] > time[-1]:
            raise MeasureError(f"an envelope point at {moment:.4g} s needs a cycle outside the run")
        samples = np.interp(grid, time, values)
        result.append(abs(2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))))
    return np.array(result)


def settling_time(time, values, frequency, start, stop, target, step=5e-12):
    """First moment after start at which the one-cycle envelope reaches target."""
    moments = np.arange(start, stop, step)
    levels = envelope(time, values, frequency, moments)
    reached = np.flatnonzero(levels >= target)
    if reached.size == 0:
        raise MeasureError(f"the envelope never reaches {target:.4g} between {start:.4g} and {stop:.4g} s")
    index = reached[0]
    if index == 0:
        raise MeasureError("the envelope is already at its target at the start of the search")
    fraction = (target - levels[index - 1]) / (levels[index] - levels[index - 1])
    return float(moments[index - 1] + fraction * step)


def envelope_delay(time, clock, output, frequency, level, edge, period, start, stop):
    """From the rising clock edge near edge (within a quarter period) to half of the output's settled
    amplitude over start to stop."""
    found = crossings(time, clock, level, True, edge - period / 4, edge + period / 4)
    if len(found) != 1:
        raise MeasureError(f"found {len(found)} rising clock edges near {edge:.4g} s")
    settled, _ = fundamental(time, output, frequency, start, round((stop - start) * frequency))
    return settling_time(time, output, frequency, found[0], stop, settled / 2) - found[0]


def edge_lag(time, first, second, level, start, stop):
    """Mean time from each rising edge of first over start to stop to the next rising edge of second."""
    later = np.array(crossings(time, second, level, True, start))
    lags = [later[later > edge][0] - edge
            for edge in crossings(time, first, level, True, start, stop)
            if np.any(later > edge)]
    if not lags:
        raise MeasureError(f"no edges follow each other between {start:.4g} and {stop:.4g} s")
    return float(np.mean(lags))


def carrier_delay(time, carrier, buffered, gate, output, frequency, level, start, stop):
    """Carrier input to output over start to stop.

    Input to buffer and buffer to switch gate are taken edge by edge in the window, each as the lag
    to the next edge, so each must be shorter than a period (carrier_buf is about 300 ps at ss and
    85 C). The first edges after the carrier starts are no reference: at ss and 85 C the chain lets
    the first input edge pass and answers the second. The gate to the output is taken by phase,
    less the inversion of the switch, and wrapped into half a period either side of zero, because
    the drains can lead the gate.
    """
    period = 1.0 / frequency
    buffer = edge_lag(time, carrier, buffered, level, start, stop - period)
    driver = edge_lag(time, buffered, gate, level, start, stop - period)
    cycles = round((stop - start) * frequency)
    _, gate_phase = fundamental(time, gate, frequency, start, cycles)
    _, output_phase = fundamental(time, output, frequency, start, cycles)
    network = -phase_difference(output_phase, gate_phase + 180.0) / 360.0 * period
    return buffer + driver + network


def check_settled(time, enables, level, start):
    """Time from the last crossing of level by any enable before start to start; fails under SETTLE_S.

    enables is {name: waveform}. A window with no enable step before it fails too, since then the
    decoder did not run.
    """
    steps = [moment for name, values in enables.items() for rising in (True, False)
             for moment in crossings(time, values, level, rising, stop=start)]
    if not steps:
        raise MeasureError(f"no step of {', '.join(enables)} before the window; did the decoder run?")
    gap = start - max(steps)
    if gap < SETTLE_S:
        raise MeasureError(f"the window opens {1e9 * gap:.2f} ns after the last enable step, under {1e9 * SETTLE_S:.0f} ns")
    return gap

def post_main(name, description, figures, needs_decoder=False):
    """Command line of a deck's post script: read NAME.raw (or the given file), print its figures.

    Returns the exit status, 1 on any reading or measuring failure. needs_decoder also fails a run
    whose log shows that ngspice could not open the decoder's compiled RTL.
    """
    from polar_pa import raw

    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("raw", nargs="?", help=f"default: {name}.raw in $SIGNOFF_DIR")
    args = parser.parse_args()
    path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", ""), f"{name}.raw")
    try:
        log = Path(path).with_name("run.log")
        if needs_decoder and log.exists() and "Unable to open" in log.read_text(errors="replace"):
            raise MeasureError(f"{log}: the decoder's compiled RTL was not found")
        values = figures(raw.read(path))
    except (OSError, raw.RawError, MeasureError) as error:
        print(f"{name}_post: {error}", file=sys.stderr)
        return 1
    for label, value in values.items():
        print(f"{label} = {value:.6g}")
    return 0
