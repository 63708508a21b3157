#!/usr/bin/env python3
"""Figures of the full-code bench from its raw file."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import array, measure, raw  # noqa: E402

CARRIER_HZ = 2.44e9
CLOCK_S = 8 / CARRIER_HZ
PROBE = "xpa.xarray.xr0c0"
PROBE_V = 0.1  # the resistor copies' source in the deck

# Windows in clocks: the enables follow a code one clock after the edge that samples it. Code 63
# reaches the enables at clock 4, and its window opens once the supplies have settled.
FULL_WINDOW = (10, 11)
HALF_WINDOW = (11.5, 12)
FULL_HALF_WINDOW = (10.5, 11)
STEP_62_EDGE = 2
CODE_62_WINDOW = (3, 4)

# Switch-gate probes: a cell of the bottom row beside the carrier roots and enable entries, and the
# far corner of the top row. Both stay enabled at code 32, the lowest code of the sequence that
# switches any cell.
GATE_CELLS = {"near": "xpa.xarray.xr0c2", "far": "xpa.xarray.xr7c7"}
GATE_WINDOWS = {63: FULL_WINDOW, 32: HALF_WINDOW}

# Thin-oxide devices that lo_p and lo_n drive in carrier_buf: the first inverter and the first
# stage of the ready-gated pre-charge chain, on carrier_buf's own vdd and vss. lo is the pin.
CARRIER_INPUT_DEVICES = {
    "first inverter": ("first", "lo", "vdd", "vss"),
    "pre-charge gate, pmos": ("gated", "lo", "stack", "vdd"),
    "pre-charge gate, nmos": ("gated", "lo", "vss"),
}
CARRIER_INPUT_NODES = {
    "p": {"first": "xcarrier.pa1", "gated": "xcarrier.rp1", "stack": "xcarrier.rpstack"},
    "n": {"first": "xcarrier.pb1", "gated": "xcarrier.rn1", "stack": "xcarrier.rnstack"},
}


def check_enables(time, vectors, start, stop):
    """The decoder must really have switched every cell on in the window, and off again at the end,
    and the supplies must have settled after its last step."""
    supply = raw.vector(vectors, "v(supply)")
    enables = {name: raw.vector(vectors, name) for name in ("v(xpa.en1)", "v(xpa.en63)")}
    for name, enable in enables.items():
        if measure.mean(time, enable, start, stop) < 0.9 * measure.mean(time, supply, start, stop):
            raise measure.MeasureError(f"{name} is not high at code 63; did the decoder run?")
        if enable[-1] > 0.1 * supply[-1]:
            raise measure.MeasureError(f"{name} is still high after the return to code 0")
    measure.check_settled(time, enables, supply[0] / 2, start)


def phase_against_carrier(time, vectors, window):
    start, stop = (clocks * CLOCK_S for clocks in window)
    cycles = round((stop - start) * CARRIER_HZ)
    _, output = measure.fundamental(time, raw.vector(vectors, "v(rf_out)"), CARRIER_HZ, start, cycles)
    _, carrier = measure.fundamental(time, raw.vector(vectors, "v(lo_p)"), CARRIER_HZ, start, cycles)
    return measure.phase_difference(output, carrier)


def timing(time, vectors):
    """AM-PM from code 63 to 32, and the envelope and carrier delays that the baseband must align."""
    ampm = abs(measure.phase_difference(phase_against_carrier(time, vectors, HALF_WINDOW),
                                        phase_against_carrier(time, vectors, FULL_HALF_WINDOW)))

    # envelope from the clk edge that loads code 62 into the enables, carrier at code 63
    output = raw.vector(vectors, "v(rf_out)")
    half = raw.vector(vectors, "v(supply)")[0] / 2
    start, stop = (clocks * CLOCK_S for clocks in CODE_62_WINDOW)
    envelope = measure.envelope_delay(time, raw.vector(vectors, "v(clk)"), output, CARRIER_HZ, half,
                                      STEP_62_EDGE * CLOCK_S, CLOCK_S, start, stop)
    start, stop = (clocks * CLOCK_S for clocks in FULL_WINDOW)
    carrier = measure.carrier_delay(time, raw.vector(vectors, "v(lo_p)"), raw.vector(vectors, "v(xpa.lop)"),
                                    raw.vector(vectors, f"v({array.inner(PROBE, 'gatep')})"), output, CARRIER_HZ,
                                    half, start, stop)
    return {
        "ampm_32_63_deg": ampm,
        "envelope_delay_ps": 1e12 * envelope,
        "carrier_delay_ps": 1e12 * carrier,
    }


def edge_times(time, values, start, stop):
    """Mean 10 to 90% rise and fall times in s over the window, and the low and high levels.

    The levels are the waveform's own extremes in the window rather than the rails, so that a gate
    that stops short of a rail still gives edges; the levels are returned beside them.
    """
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise measure.MeasureError(f"no points between {start:.4g} and {stop:.4g} s")
    bottom, top = float(np.min(values[inside])), float(np.max(values[inside]))
    if top - bottom <= 0:
        raise measure.MeasureError("the waveform does not move in the window")
    low, high = bottom + 0.1 * (top - bottom), bottom + 0.9 * (top - bottom)
    found = {"low_v": bottom, "high_v": top}
    for edge, rising, first, second in (("rise", True, low, high), ("fall", False, high, low)):
        begins = measure.crossings(time, values, first, rising, start, stop)
        ends = measure.crossings(time, values, second, rising, start, stop)
        spans = [min(end for end in ends if end > begin) - begin for begin in begins if any(end > begin for end in ends)]
        if not spans:
            raise measure.MeasureError(f"no {edge} edges between {start:.4g} and {stop:.4g} s")
        found[edge] = float(np.mean(spans))
    return found


def overlap_fraction(time, first, second, ground, level, start, stop, points_per_cycle=1000):
    """Share of the window in which both gates stand above level over ground (whole carrier cycles)."""
    cycles = round((stop - start) * CARRIER_HZ)
    if cycles < 1:
        raise measure.MeasureError("an overlap needs at least one whole carrier cycle")
    stop = start + cycles / CARRIER_HZ
    if start < time[0] or stop > time[-1] + 1e-15:
        raise measure.MeasureError(f"the window {start:.4g} to {stop:.4g} s is outside the run")
    grid = start + (np.arange(cycles * points_per_cycle) + 0.5) / (points_per_cycle * CARRIER_HZ)
    base = np.interp(grid, time, ground)
    both = (np.interp(grid, time, first) - base > level) & (np.interp(grid, time, second) - base > level)
    return float(np.mean(both))


def gate_figures(time, vectors):
    """Switch-gate edges and the p/n overlap of the probe cells at each probed code.

    A switch counts as on above its constant-current threshold at the corner (100 nA a square,
    from the diode-connected copy in the deck), the usual point where it starts to conduct. While
    both gates are above it, both drains are pulled down at once.
    """
    bits = array.enables()
    threshold = raw.vector(vectors, "v(threshold)")
    ground = raw.vector(vectors, "v(xpa.vsscell)")
    found = {}
    for code, window in GATE_WINDOWS.items():
        start, stop = (clocks * CLOCK_S for clocks in window)
        level = measure.mean(time, threshold, start, stop)
        found["switch_threshold_v"] = level
        for place, cell in GATE_CELLS.items():
            if not 1 <= bits[cell] <= code:
                raise measure.MeasureError(f"{cell} is not enabled at code {code}")
            gates = {side: raw.vector(vectors, f"v({array.inner(cell, 'gate' + side)})") for side in "pn"}
            for side, gate in gates.items():
                edges = edge_times(time, gate - ground, start, stop)
                found[f"gate_rise_ps_code{code}_{place}_{side}"] = 1e12 * edges["rise"]
                found[f"gate_fall_ps_code{code}_{place}_{side}"] = 1e12 * edges["fall"]
                found[f"gate_swing_v_code{code}_{place}_{side}"] = edges["high_v"] - edges["low_v"]
            found[f"overlap_pct_code{code}_{place}"] = 100 * overlap_fraction(time, gates["p"], gates["n"], ground,
                                                                             level, start, stop)
    found["overlap_pct_max"] = max(value for name, value in found.items() if name.startswith("overlap_pct_code"))
    return found


def carrier_input_node(side, name, prefix="xpa."):
    """The vector of a carrier_buf input node: the bench's pins and rails, or an inner net under prefix."""
    if name in ("lo", "vdd", "vss"):
        return f"v(lo_{side})" if name == "lo" else f"v({name})"
    return f"v({prefix}{CARRIER_INPUT_NODES[side][name]})"


def carrier_input_pairs(vectors, prefix="xpa."):
    """Every terminal pair of the thin-oxide devices that lo_p and lo_n drive, as (name, vector, vector)."""
    pairs = []
    for side in CARRIER_INPUT_NODES:
        for device, terminals in CARRIER_INPUT_DEVICES.items():
            waves = [raw.vector(vectors, carrier_input_node(side, name, prefix)) for name in terminals]
            for first in range(len(terminals)):
                for second in range(first + 1, len(terminals)):
                    label = f"carrier_buf {device} {side}: {terminals[first]}-{terminals[second]}"
                    pairs.append((label, waves[first], waves[second]))
    return pairs


def node(vectors, name):
    """A shared net of the array, or an inner net of a cell, by its schematic name."""
    shared = {"vdd": "v(vdd)", "vss": "v(xpa.vsscell)", "vpre": "v(xpa.vpre)", "lop": "v(xpa.lopcell)",
              "lon": "v(xpa.loncell)", "prp": "v(xpa.prpcell)", "prn": "v(xpa.prncell)"}
    if name in shared:
        return raw.vector(vectors, shared[name])
    if name.startswith("en"):
        return raw.vector(vectors, f"v(xpa.{name})")
    return raw.vector(vectors, f"v({name})")


def rail_current(time, vectors, start, stop):
    """Mean current that the cells draw from the pre-charge rail: feed less bleed, from copies of the two resistors."""
    vdd, rail = raw.vector(vectors, "v(vdd)"), raw.vector(vectors, "v(xpa.vpre)")
    feed = raw.vector(vectors, "i(vfeedcopy)") / PROBE_V
    bleed = raw.vector(vectors, "i(vbleedcopy)") / PROBE_V
    return measure.mean(time, (vdd - rail) * feed - rail * bleed, start, stop)


def figures(vectors):
    time = raw.vector(vectors, "time")
    start, stop = (clocks * CLOCK_S for clocks in FULL_WINDOW)
    check_enables(time, vectors, start, stop)
    cycles = round((stop - start) * CARRIER_HZ)
    amplitude, _ = measure.fundamental(time, raw.vector(vectors, "v(rf_out)"), CARRIER_HZ, start, cycles)
    pout_w = amplitude**2 / (2 * measure.LOAD_OHM)

    # DC power, sources deliver negative current
    drain_w = -measure.mean(time, raw.vector(vectors, "v(supply_pa)") * raw.vector(vectors, "i(vsupply_pa)"), start, stop)
    core_w = -measure.mean(time, raw.vector(vectors, "v(supply)") * raw.vector(vectors, "i(vsupply)"), start, stop)
    if drain_w <= 0 or core_w <= 0:
        raise measure.MeasureError(f"the supplies deliver {drain_w} W to the drains and {core_w} W to the core")
    precharge_a = rail_current(time, vectors, start, stop)

    # device stress over the whole sequence
    drains = {"p": raw.vector(vectors, "v(xpa.dpcell)"), "n": raw.vector(vectors, "v(xpa.dncell)")}
    ground = raw.vector(vectors, "v(xpa.vsscell)")
    cascode, switch, thin = [], [], []
    bits = array.enables()
    for cell in array.cells():
        enable = node(vectors, f"en{bits[cell]}") if bits[cell] else ground
        for side, drain in drains.items():
            source = raw.vector(vectors, f"v({array.inner(cell, 'source' + side)})")
            gate = raw.vector(vectors, f"v({array.inner(cell, 'gate' + side)})")
            cascode.append((drain, source))
            switch += [(gate, ground), (source, ground), (gate, source)]
            thin += array.lv_pairs(cell, side, lambda name: node(vectors, name), enable)
    thin_peaks = {name: measure.largest_difference(time, [(first, second)]) for name, first, second in thin}
    inputs = {name: measure.largest_difference(time, [(first, second)]) for name, first, second in carrier_input_pairs(vectors)}
    worst_input = max(inputs, key=inputs.get)
    thin_peaks |= inputs
    worst = max(thin_peaks, key=thin_peaks.get)
    print(f"largest thin-oxide voltage: {worst}")
    print(f"largest at the carrier inputs: {worst_input}")
    return {
        **timing(time, vectors),
        **gate_figures(time, vectors),
        "pout_dbm": measure.power_dbm(amplitude),
        "de_pct": 100 * pout_w / drain_w,
        "de_all_pct": 100 * pout_w / (drain_w + core_w),
        "pdc_total_mw": 1e3 * (drain_w + core_w),
        "pdc_drain_mw": 1e3 * drain_w,
        "precharge_ma": 1e3 * precharge_a,
        "precharge_fc": 1e15 * precharge_a / CARRIER_HZ,
        "hv_vds_max_v": measure.largest_difference(time, cascode),
        "lv_v_max_v": measure.largest_difference(time, switch),
        "lv_all_v_max_v": thin_peaks[worst],
        "lv_input_v_max_v": inputs[worst_input],
    }


def main():
    return measure.post_main("full", __doc__, figures, needs_decoder=True)


if __name__ == "__main__":
    sys.exit(main())
