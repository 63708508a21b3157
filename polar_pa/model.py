"""Output of the array against code from its block parameters.

With N of the 63 cells enabled, each drain is a half sine and the differential drain amplitude is

    V_sw(N) = pi VDD N / (N + k0),    k0 = pi^2 R_u / (2 R_p)

where R_u is one cell side's on-resistance and R_p the differential load that the network and the
drain capacitance present at the carrier. With R_p taken as drain voltage over loop current, the DC
balance of ideal half sines gives half this k0. The law is kept as written because the doubled
on-resistance stands in for the switching losses that these equations leave out: the DC balance
alone read 1.4 to 2.3 dB above the extracted array at the typical corner. At low codes each enabled side can carry at most I_lim,
its cascode's saturation current. The differential current is then a square wave of N I_lim / 2
either way, whose fundamental is 2 N I_lim / pi, and

    V_cl(N) = (2 / pi) N I_lim R_p.

Near the knee where the two meet, a cell side is neither a plain resistor nor a plain current
source, and the array gives less than either law alone. We join them as

    1 / V_p^2 = 1 / V_sw^2 + 1 / V_cl^2,

which follows the smaller law away from the knee and lies 3 dB under both at it. R_p is the
magnitude of the drains' load and phi its angle, so the drains deliver V_p^2 cos(phi) / (2 R_p),
and the network passes eta of that to 50 ohm:

    P_out(N) = eta V_p(N)^2 cos(phi) / (2 R_p).
"""

import math
from dataclasses import dataclass

LOAD_OHM = 50.0


@dataclass(frozen=True)
class Blocks:
    """Parameters of one corner, each from its own block simulation."""

    vdd: float  # drain supply at the centre tap, V
    on_resistance: float  # R_u, one cell side, switch and cascode, ohm
    current_limit: float  # I_lim, one cell side, A
    load: float  # R_p, magnitude of the differential load with the drain capacitance, ohm
    load_phase: float  # phi, its angle, degrees
    efficiency: float  # eta, network power to 50 ohm over drain power at the carrier

    def check(self):
        for name, value in vars(self).items():
            if not math.isfinite(value) or (name != "load_phase" and value <= 0):
                raise ValueError(f"block parameter {name} is {value}")
        if abs(self.load_phase) >= 90:
            raise ValueError(f"load angle {self.load_phase} deg leaves no real part")
        if self.efficiency > 1:
            raise ValueError(f"network efficiency {self.efficiency} is above 1")
        return self


def k0(blocks):
    return math.pi**2 * blocks.on_resistance / (2 * blocks.load)


def switch_amplitude(code, blocks):
    return math.pi * blocks.vdd * code / (code + k0(blocks))


def limited_amplitude(code, blocks):
    return 2 / math.pi * code * blocks.current_limit * blocks.load


def drain_amplitude(code, blocks):
    """Differential drain amplitude V_p at a code, in volts."""
    if code <= 0:
        raise ValueError(f"code {code} enables no cell")
    return (switch_amplitude(code, blocks) ** -2 + limited_amplitude(code, blocks) ** -2) ** -0.5


def output_dbm(code, blocks):
    """Output power into 50 ohm at a code, in dBm."""
    blocks.check()
    real_part = math.cos(math.radians(blocks.load_phase))
    power = blocks.efficiency * drain_amplitude(code, blocks) ** 2 * real_part / (2 * blocks.load)
    if power <= 0:
        raise ValueError(f"no output at code {code}")
    return 10 * math.log10(power / 1e-3)


def knee(blocks):
    """The code where the current limit gives way to the switch law, N = pi^2 VDD / (2 I_lim R_p) - k0."""
    return math.pi**2 * blocks.vdd / (2 * blocks.current_limit * blocks.load) - k0(blocks)


def largest_error_db(predicted, measured):
    """Largest |predicted - measured| over the codes that both hold, in dB."""
    codes = sorted(set(predicted) & set(measured))
    if not codes or len(codes) != len(measured):
        raise ValueError(f"the prediction lacks codes {sorted(set(measured) - set(predicted))}")
    errors = [predicted[code] - measured[code] for code in codes]
    if not all(math.isfinite(error) for error in errors):
        raise ValueError("an output figure is not finite")
    return max(errors, key=abs)
