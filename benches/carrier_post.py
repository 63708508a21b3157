#!/usr/bin/env python3
"""p/n skew and duty at the cells' switch gates and on the carrier and pre-charge lines, from the carrier bench."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import measure, raw  # noqa: E402

CARRIER_HZ = 2.44e9
PERIOD_S = 1 / CARRIER_HZ
WINDOW_CYCLES = 8


def pair_skew(time, first, second, start, stop):
    """Mean time from the opposite edge of second to each edge of first, for first rising and for first falling.

    Both waveforms are taken about zero. Every edge of first in the window needs an opposite edge of
    second within a quarter period.
    """
    skews = []
    for rising in (True, False):
        own = measure.crossings(time, first, 0.0, rising, start, stop)
        other = np.array(measure.crossings(time, second, 0.0, not rising))
        if len(own) < 2 or other.size == 0:
            raise measure.MeasureError(f"too few {'rising' if rising else 'falling'} edges between {start:.4g} and {stop:.4g} s")
        offsets = []
        for moment in own:
            nearest = other[np.argmin(np.abs(other - moment))]
            if abs(nearest - moment) > PERIOD_S / 4:
                raise measure.MeasureError(f"no opposite edge within a quarter period of {moment:.4g} s")
            offsets.append(moment - nearest)
        skews.append(float(np.mean(offsets)))
    return tuple(skews)


def duty(time, values, start, stop):
    """Share of each period spent above zero, averaged over the rising edges in the window."""
    rises = measure.crossings(time, values, 0.0, True, start, stop)
    falls = np.array(measure.crossings(time, values, 0.0, False, start))
    highs = []
    for moment in rises:
        later = falls[falls > moment]
        if later.size == 0 or later[0] - moment > PERIOD_S:
            raise measure.MeasureError(f"no falling edge within a period of {moment:.4g} s")
        highs.append(later[0] - moment)
    if len(highs) < 2:
        raise measure.MeasureError(f"too few rising edges between {start:.4g} and {stop:.4g} s")
    return float(np.mean(highs) / PERIOD_S)


CELLS = ("xcella", "xcellb")


def pair_figures(time, vectors, first, second, level, start, stop):
    positive, negative = (raw.vector(vectors, f"v({name})") - level for name in (first, second))
    try:
        rising, falling = pair_skew(time, positive, negative, start, stop)
        duties = duty(time, positive, start, stop), duty(time, negative, start, stop)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{first} against {second}: {error}") from error
    return {
        "skew": 1e12 * abs(rising + falling) / 2,
        "skew_rise": 1e12 * rising,
        "skew_fall": 1e12 * falling,
        "duty": 100 * duties[0],
        "duty_other": 100 * duties[1],
    }


def figures(vectors):
    """Skew and duty about the middle of the local supply, over the last cycles of the run.

    The rising and falling skews move in opposite directions with the supply, so a pair's skew is
    their mean, the delay between the p and n paths. Their difference is rise against fall delay,
    which the duty shows. skew_ps and duty_pct are the worst of the probed cells' switch gates, the
    duty being the one furthest from half a period on either side.
    """
    time = raw.vector(vectors, "time")
    level = (raw.vector(vectors, "v(vdd)") + raw.vector(vectors, "v(vsscell)")) / 2
    # one period short of the end, so that the last high phase in the window has its falling edge
    stop = time[-1] - PERIOD_S
    start = stop - WINDOW_CYCLES * PERIOD_S
    found = {}
    for suffix, first, second in (("_line", "lopcell", "loncell"), ("_pre", "prpcell", "prncell")):
        pair = pair_figures(time, vectors, first, second, level, start, stop)
        for name in ("skew", "skew_rise", "skew_fall"):
            found[f"{name}{suffix}_ps"] = pair[name]
        found[f"duty{suffix}_pct"] = pair["duty"]
    worst_skew, worst_duty = 0.0, 50.0
    for cell in CELLS:
        pair = pair_figures(time, vectors, f"{cell}.gatep", f"{cell}.gaten", level, start, stop)
        for name in ("skew", "skew_rise", "skew_fall"):
            found[f"{name}_{cell[1:]}_ps"] = pair[name]
        found[f"duty_{cell[1:]}_pct"] = pair["duty"]
        worst_skew = max(worst_skew, pair["skew"])
        for value in (pair["duty"], pair["duty_other"]):
            if abs(value - 50) > abs(worst_duty - 50):
                worst_duty = value
    found["skew_ps"] = worst_skew
    found["duty_pct"] = worst_duty
    return found


def main():
    return measure.post_main("carrier", __doc__, figures)


if __name__ == "__main__":
    sys.exit(main())
