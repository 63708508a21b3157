#!/usr/bin/env python3
"""Element values and drain impedances of the pa_xfmr output network."""

import numpy as np

# Targets
F0 = 2.44e9
W0 = 2 * np.pi * F0
TURNS = 1.8
K_WHOLE = 0.8
Q_COIL = 12.0
R_LOAD = 50.0
VDD = 1.2
CD_NOMINAL = 2.7e-12
CD_RANGE = (2.4e-12, 3.0e-12)
C2_RANGE = (3.0e-12, 5.0e-12)

# Kit MIM and rsil figures (capacitors_mod.lib, cornerCAP.lib cap_typ, resistors_mod.lib)
MIM_AREA = 1.5e-15      # F per um^2
MIM_PERIMETER = 40e-18  # F per um
MIM_SERIES = 0.055
MIM_UNIT_SIDE = 70.0    # um, under the 5625 um^2 limit of MIM.g
RSIL_SHEET = 7.0
RSIL_END = 4.5          # ohm um, each end

# Centre-tap feed and decoupling
L_FEED = 50e-12
BYPASS_UNITS = 5
DAMPED_UNITS = 15
R_DAMP = 3.0
RSIL_WIDTH = 40.0

# Bench supply
L_BENCH = 1e-9
R_BENCH = 0.1
STEP_CURRENT = 40e-3


def mim_cap(side, units=1):
    return units * (MIM_AREA * side**2 + 4 * MIM_PERIMETER * side)


def mim_side(cap):
    a, p = MIM_AREA, 4 * MIM_PERIMETER
    return (-p + np.sqrt(p * p + 4 * a * cap)) / (2 * a)


def rsil_length(resistance, width):
    return (resistance - 2 * RSIL_END / width) * width / RSIL_SHEET


def parallel(*impedances):
    return 1 / sum(1 / z for z in impedances)


def z_cap(w, c, series=0.0):
    return series + 1 / (1j * w * c)


def coils(l2):
    l1 = TURNS**2 * l2
    return l1, W0 * l1 / Q_COIL, W0 * l2 / Q_COIL, K_WHOLE * np.sqrt(l1 * l2)


def z_diff(w, l2, c2, cd):
    """Differential impedance dp to dn with cd on each drain, and the power ratio into R_LOAD."""
    l1, r1, r2, m = coils(l2)
    z_load = parallel(R_LOAD, z_cap(w, c2, MIM_SERIES))
    z_secondary = r2 + 1j * w * l2 + z_load
    z_primary = r1 + 1j * w * l1 + (w * m) ** 2 / z_secondary
    load_power = (w * m) ** 2 / abs(z_secondary) ** 2 * abs(z_load) ** 2 / R_LOAD
    eta = load_power / z_primary.real
    return parallel(z_primary, z_cap(w, cd / 2)), eta


def z_decoupling(w):
    c_unit = mim_cap(MIM_UNIT_SIDE)
    bypass = z_cap(w, BYPASS_UNITS * c_unit, MIM_SERIES / BYPASS_UNITS)
    damped = R_DAMP + z_cap(w, DAMPED_UNITS * c_unit, MIM_SERIES / DAMPED_UNITS)
    bench = R_BENCH + 1j * w * L_BENCH
    return parallel(bypass, damped, bench)


def z_even(w, l2, kh, cd):
    """Impedance at each drain when dp and dn carry equal currents, cd on each drain."""
    l1, r1, _, _ = coils(l2)
    lh = l1 / (2 * (1 + kh))
    feed = W0 * L_FEED / Q_COIL + 1j * w * L_FEED
    branch = r1 / 2 + 1j * w * lh * (1 - kh) + 2 * (feed + z_decoupling(w))
    return parallel(branch, z_cap(w, cd))


def solve(function, low, high, count=80):
    f_low = function(low)
    for _ in range(count):
        mid = 0.5 * (low + high)
        f_mid = function(mid)
        if np.sign(f_mid) == np.sign(f_low):
            low, f_low = mid, f_mid
        else:
            high = mid
    return 0.5 * (low + high)


def c2_for(l2, cd):
    return solve(lambda c2: z_diff(W0, l2, c2, cd)[0].imag, 1e-12, 9e-12)


def output_dbm(rp, eta):
    return 10 * np.log10(eta * (np.pi * VDD) ** 2 / (2 * rp) / 1e-3)


def even_fixed_inductance():
    """Inductance per drain that the feed and decoupling add in even mode at 2 F0."""
    w2 = 2 * W0
    return 2 * L_FEED + 2 * z_decoupling(w2).imag / w2


def kh_closed_form(l1, cd):
    target = 1 / ((2 * W0) ** 2 * cd)
    ratio = 2 * (target - even_fixed_inductance()) / l1
    return (1 - ratio) / (1 + ratio)


# Secondary inductance, rounded to 10 pH. We centre the secondary MIM
# in its range over the expected drain capacitance.
centre = sum(C2_RANGE) / 2
c2_offset = lambda inductance: sum(c2_for(inductance, cd) for cd in CD_RANGE) / 2 - centre
l2 = solve(c2_offset, 0.5e-9, 0.7e-9)
l2 = round(l2 * 1e11) / 1e11
l1, r1, r2, m = coils(l2)

# Secondary MIM against cd, fitted for the netlist
cd_grid = np.linspace(2.2e-12, 3.2e-12, 11)
c2_grid = np.array([c2_for(l2, cd) for cd in cd_grid])
fit = np.polyfit(cd_grid * 1e12, c2_grid * 1e12, 2)
fit_error = np.max(np.abs(np.polyval(fit, cd_grid * 1e12) - c2_grid * 1e12))

c2 = c2_for(l2, CD_NOMINAL)
kh = kh_closed_form(l1, CD_NOMINAL)
kh_exact = solve(lambda k: z_even(2 * W0, l2, k, CD_NOMINAL).imag, 0.0, 0.9)

print("Coils")
print(f"  L2 = {l2 * 1e9:.3f} nH   R2 = {r2:.3f} ohm")
print(f"  L1 = {l1 * 1e9:.3f} nH   R1 = {r1:.3f} ohm   M = {m * 1e9:.3f} nH")
lh = l1 / (2 * (1 + kh))
print(f"  kh = {kh:.4f} (numerical even-mode zero crossing {kh_exact:.4f})")
print(f"  Lh = {lh * 1e9:.3f} nH   Rh = {r1 / 2:.3f} ohm   "
      f"k to secondary = {K_WHOLE * np.sqrt((1 + kh) / 2):.4f}")
print(f"  feed {L_FEED * 1e12:.0f} pH, {W0 * L_FEED / Q_COIL * 1e3:.1f} mohm")
print(f"  even-mode inductance added by feed and decoupling = "
      f"{even_fixed_inductance() * 1e12:.2f} pH")

print("Secondary MIM")
side = mim_side(c2)
print(f"  C2 = {c2 * 1e12:.3f} pF, square side {side:.2f} um")
print(f"  fit C2[pF] = {fit[2]:.5f} {fit[1]:+.5f}*cd {fit[0]:+.5f}*cd^2 "
      f"(cd in pF, error {fit_error * 1e3:.2f} fF)")

print("Centre-tap decoupling")
c_unit = mim_cap(MIM_UNIT_SIDE)
c_total = (BYPASS_UNITS + DAMPED_UNITS) * c_unit
print(f"  unit {MIM_UNIT_SIDE:.0f} um square = {c_unit * 1e12:.3f} pF")
print(f"  bypass {BYPASS_UNITS * c_unit * 1e12:.1f} pF, damped {DAMPED_UNITS * c_unit * 1e12:.1f} pF"
      f" through {R_DAMP:.1f} ohm (rsil w {RSIL_WIDTH:.0f} um l "
      f"{rsil_length(R_DAMP, RSIL_WIDTH):.2f} um)")
print(f"  MIM area {(BYPASS_UNITS + DAMPED_UNITS) * MIM_UNIT_SIDE**2:.0f} um^2")
z0 = np.sqrt(L_BENCH / c_total)
print(f"  bench sqrt(L/C) = {z0:.2f} ohm, first dip for a {STEP_CURRENT * 1e3:.0f} mA step "
      f"about {STEP_CURRENT * z0 * 1e3:.0f} mV")

print("Differential load at F0, secondary MIM and kh refitted to cd")
print("  cd[pF]  C2[pF]  kh      Rp[ohm]  eta    Pout[dBm]")
for cd in (2.4e-12, 2.7e-12, 3.0e-12):
    c2_cd = c2_for(l2, cd)
    z, eta = z_diff(W0, l2, c2_cd, cd)
    print(f"  {cd * 1e12:5.2f}  {c2_cd * 1e12:6.3f}  {kh_closed_form(l1, cd):.4f}  {z.real:7.1f}"
          f"  {eta:.3f}  {output_dbm(z.real, eta):6.2f}")

print(f"Fixed network (C2 = {c2 * 1e12:.3f} pF, kh = {kh:.4f}), cd varied")
print("  cd[pF]  f_res[GHz]  Z(F0)[ohm]     |Z|    angle[deg]  f_even[GHz]")
even_frequencies = np.linspace(3.5e9, 6.5e9, 6001)
for cd in (2.4e-12, 2.7e-12, 3.0e-12):
    z, _ = z_diff(W0, l2, c2, cd)
    f_res = solve(lambda f: z_diff(2 * np.pi * f, l2, c2, cd)[0].imag, 2.0e9, 2.9e9)
    even = np.abs(z_even(2 * np.pi * even_frequencies, l2, kh, cd))
    print(f"  {cd * 1e12:5.2f}  {f_res / 1e9:9.3f}  {z.real:6.1f}{z.imag:+6.1f}j  "
          f"{abs(z):6.1f}  {np.degrees(np.angle(z)):+7.1f}  "
          f"{even_frequencies[np.argmax(even)] / 1e9:10.3f}")

print("Even mode at the nominal cd")
even = z_even(2 * np.pi * even_frequencies, l2, kh, CD_NOMINAL)
peak = np.argmax(np.abs(even))
print(f"  peak |Ze| = {abs(even[peak]):.1f} ohm at {even_frequencies[peak] / 1e9:.3f} GHz")
print(f"  Ze(2 F0) = {z_even(2 * W0, l2, kh, CD_NOMINAL):.1f} ohm")
print(f"  Ze(F0) = {z_even(W0, l2, kh, CD_NOMINAL):.2f} ohm")

print("Secondary MIM at the cap corners, nominal cd")
for name, scale in (("bcs", 0.9), ("wcs", 1.1)):
    z, eta = z_diff(W0, l2, c2 * scale, CD_NOMINAL)
    print(f"  {name}: Z(F0) = {z.real:.1f}{z.imag:+.1f}j ohm, angle "
          f"{np.degrees(np.angle(z)):+.1f} deg")
