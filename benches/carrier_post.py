#!/usr/bin/env python3
"""p/n skew and duty of the carrier and pre-charge lines at the cells, from the carrier bench."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from polar_pa import measure, raw  # noqa: E402

CARRIER_HZ = 2.44e9
PERIOD_S = 1 / CARRIER_HZ
WINDOW_CYCLES = 4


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


def figures(vectors):
    """Skew and duty about half the local vdd, which rings for about 10 ns after the start.

    The rising and falling skews move by a picosecond and in opposite directions as vdd rings, so
    skew_ps is their mean, the delay between the p and n paths. Their difference is rise against fall
    delay, which duty_pct shows.
    """
    time = raw.vector(vectors, "time")
    half = raw.vector(vectors, "v(vdd)") / 2
    # one period short of the end, so that the last high phase in the window has its falling edge
    stop = time[-1] - PERIOD_S
    start = stop - WINDOW_CYCLES * PERIOD_S
    found = {}
    for suffix, first, second in (("", "lopcell", "loncell"), ("_pre", "prpcell", "prncell")):
        positive, negative = (raw.vector(vectors, f"v({name})") - half for name in (first, second))
        rising, falling = pair_skew(time, positive, negative, start, stop)
        found[f"skew{suffix}_ps"] = 1e12 * abs(rising + falling) / 2
        found[f"skew{suffix}_rise_ps"] = 1e12 * rising
        found[f"skew{suffix}_fall_ps"] = 1e12 * falling
        found[f"duty{suffix}_pct"] = 100 * duty(time, positive, start, stop)
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("raw", nargs="?", help="default: carrier.raw in $SIGNOFF_DIR")
    args = parser.parse_args()
    path = args.raw or os.path.join(os.environ.get("SIGNOFF_DIR", ""), "carrier.raw")
    try:
        values = figures(raw.read(path))
    except (OSError, raw.RawError, measure.MeasureError) as error:
        print(f"carrier_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
