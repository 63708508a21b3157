#!/usr/bin/env python3
"""Figures of the full-code bench from its raw file."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import array, measure, raw  # noqa: E402

CARRIER_HZ = 2.44e9
CLOCK_S = 8 / CARRIER_HZ
PROBE = "xpa.xarray.xr0c0"
PROBE_V = 0.1  # the resistor copies' source in the deck

# Windows in clocks: the enables follow a code one clock after the edge that samples it
FULL_WINDOW = (5, 6)
HALF_WINDOW = (6.5, 7)
FULL_HALF_WINDOW = (5.5, 6)
STEP_62_EDGE = 2
CODE_62_WINDOW = (3, 4)


def check_enables(time, vectors, start, stop):
    """The decoder must really have switched every cell on in the window, and off again at the end."""
    supply = raw.vector(vectors, "v(supply)")
    for name in ("v(xpa.en1)", "v(xpa.en63)"):
        enable = raw.vector(vectors, name)
        if measure.mean(time, enable, start, stop) < 0.9 * measure.mean(time, supply, start, stop):
            raise measure.MeasureError(f"{name} is not high at code 63; did the decoder run?")
        if enable[-1] > 0.1 * supply[-1]:
            raise measure.MeasureError(f"{name} is still high after the return to code 0")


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
    worst = max(thin_peaks, key=thin_peaks.get)
    print(f"largest thin-oxide voltage: {worst}")
    return {
        **timing(time, vectors),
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
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="default: full.raw in $SIGNOFF_DIR")
    args = parser.parse_args()
    path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "full.raw")
    try:
        log = Path(path).with_name("run.log")
        if log.exists() and "Unable to open" in log.read_text(errors="replace"):
            raise measure.MeasureError(f"{log}: the decoder's compiled RTL was not found")
        values = figures(raw.read(path))
    except (OSError, raw.RawError, measure.MeasureError) as error:
        print(f"full_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
