#!/usr/bin/env python3
"""Settled DC power at code 63 from the power bench's raw file."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import measure, raw  # noqa: E402

CARRIER_HZ = 2.44e9
CLOCK_S = 8 / CARRIER_HZ
WINDOW = (8, 9)
SETTLE_S = 16e-9


def enable_step(time, vectors):
    """Time of the last crossing of half the supply by en1 or en63, the code step that the window follows."""
    half = raw.vector(vectors, "v(supply)")[0] / 2
    steps = []
    for name in ("v(xpa.en1)", "v(xpa.en63)"):
        edges = [*measure.crossings(time, raw.vector(vectors, name), half, True),
                 *measure.crossings(time, raw.vector(vectors, name), half, False)]
        if not edges:
            raise measure.MeasureError(f"{name} never crosses half the supply; did the decoder run?")
        steps.append(max(edges))
    return max(steps)


def figures(vectors):
    time = raw.vector(vectors, "time")
    start, stop = (clocks * CLOCK_S for clocks in WINDOW)
    step = enable_step(time, vectors)
    if start - step < SETTLE_S:
        raise measure.MeasureError(f"the window opens {1e9 * (start - step):.2f} ns after the last enable step, "
                                   f"under {1e9 * SETTLE_S:.0f} ns")
    supply = raw.vector(vectors, "v(supply)")
    for name in ("v(xpa.en1)", "v(xpa.en63)"):
        if measure.mean(time, raw.vector(vectors, name), start, stop) < 0.9 * supply[0]:
            raise measure.MeasureError(f"{name} is not high in the window")

    # DC power at the pins, sources deliver negative current
    core_w = -measure.mean(time, raw.vector(vectors, "v(vdd)") * raw.vector(vectors, "i(vsupply)"), start, stop)
    drain_w = -measure.mean(time, raw.vector(vectors, "v(vdd_pa)") * raw.vector(vectors, "i(vsupply_pa)"), start, stop)
    if drain_w <= 0 or core_w <= 0:
        raise measure.MeasureError(f"the supplies deliver {drain_w} W to the drains and {core_w} W to the core")
    cycles = round((stop - start) * CARRIER_HZ)
    amplitude, _ = measure.fundamental(time, raw.vector(vectors, "v(rf_out)"), CARRIER_HZ, start, cycles)
    pout_w = amplitude**2 / (2 * measure.LOAD_OHM)
    return {
        "pdc_total_mw": 1e3 * (drain_w + core_w),
        "pdc_vdd_mw": 1e3 * core_w,
        "pdc_drain_mw": 1e3 * drain_w,
        "pout_dbm": measure.power_dbm(amplitude),
        "de_pct": 100 * pout_w / drain_w,
        "de_all_pct": 100 * pout_w / (drain_w + core_w),
        "vdd_pin_v": measure.mean(time, raw.vector(vectors, "v(vdd)"), start, stop),
        "vdd_pa_pin_v": measure.mean(time, raw.vector(vectors, "v(vdd_pa)"), start, stop),
        "settle_ns": 1e9 * (start - step),
    }


def main():
    return measure.post_main("power", __doc__, figures, needs_decoder=True)


if __name__ == "__main__":
    sys.exit(main())
