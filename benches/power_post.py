#!/usr/bin/env python3
"""Settled DC power at code 63 from the power bench's raw file."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import measure, raw  # noqa: E402

CARRIER_HZ = 2.44e9
CLOCK_S = 8 / CARRIER_HZ
WINDOW = (8, 9)


def figures(vectors):
    time = raw.vector(vectors, "time")
    start, stop = (clocks * CLOCK_S for clocks in WINDOW)
    supply = raw.vector(vectors, "v(supply)")
    enables = {name: raw.vector(vectors, name) for name in ("v(xpa.en1)", "v(xpa.en63)")}
    for name, enable in enables.items():
        if measure.mean(time, enable, start, stop) < 0.9 * supply[0]:
            raise measure.MeasureError(f"{name} is not high in the window")
    settled_s = measure.check_settled(time, enables, supply[0] / 2, start)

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
        "settle_ns": 1e9 * settled_s,
    }


def main():
    return measure.post_main("power", __doc__, figures, needs_decoder=True)


if __name__ == "__main__":
    sys.exit(main())
