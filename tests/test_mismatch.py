import math
import re
import sys

import numpy as np
import pytest

import carrier_post
from polar_pa import measure, mismatch, raw, reduced

F0 = 2.44e9
PERIOD = 1 / F0
MODELS = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
HEADER = f"""* tt
.lib {MODELS}/cornerMOSlv.lib mos_tt
.lib {MODELS}/cornerMOShv.lib mos_tt
.lib {MODELS}/cornerRES.lib res_typ
.option seed=1 method=gear reltol=1e-4
.temp 27
"""
CELLS = """.subckt pa_unit en lop dp vdd vss
XM1 nandp en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM7 dp vcas sourcep vss sg13_hv_nmos w=60u l=0.45u
+ ng=10 m=1
XC2 gatep vss cparasitic C=4f
XC1 lop loadp cap_cmim w=2.34e-6 l=2.34e-6 m=1
.ends
.subckt carrier_buf lo_p lop vdd vss
XMPA1 pa1 lo_p vdd vdd sg13_lv_pmos w=1.65u l=0.13u ng=1 m=1
.ends
"""


def test_header_swaps_both_mos_sections_and_fixes_the_seed():
    text = mismatch.mismatch_header(HEADER, 17)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt_mismatch\n" in text
    assert "res_typ\n" in text and "res_typ_mismatch" not in text
    assert ".option seed=17 method=gear" in text
    assert "seed=1 " not in text
    assert mismatch.mismatch_header(text, 17) == text


def test_header_without_a_seed_gets_one():
    text = mismatch.mismatch_header(HEADER.replace("seed=1 ", ""), 4)
    assert text.count("seed=") == 1
    assert text.rstrip().endswith(".option seed=4")


@pytest.mark.parametrize("broken", [
    HEADER.replace(f".lib {MODELS}/cornerMOShv.lib mos_tt\n", ""),
    HEADER.replace("cornerMOSlv.lib", "nokit.lib"),
    "",
])
def test_header_without_the_mos_pair_fails(broken):
    with pytest.raises(measure.MeasureError):
        mismatch.mismatch_header(broken, 1)


def test_nominal_switches_every_mos_line_once():
    text = mismatch.nominal(CELLS)
    mos = [line for line in text.split("\n") if re.search(r"\bsg13_(lv|hv)_[np]mos\b", line)]
    assert len(mos) == 3
    assert all(line.endswith(" mm_ok=0") for line in mos)
    assert "ng=10 m=1 mm_ok=0" in text
    assert "cparasitic C=4f\n" in text and "cap_cmim w=2.34e-6 l=2.34e-6 m=1\n" in text
    assert mismatch.nominal(text) == text


def test_cells_keep_mismatch_in_the_cell_apart_only():
    text = mismatch.cells(CELLS)
    start = text.index(f".subckt {mismatch.APART} ")
    apart, groups = text[start:], text[:start]
    assert "mm_ok" not in apart and apart.count("sg13_") == 2
    assert groups.count("mm_ok=0") == 3
    assert "cparasitic C=4f m=1" in groups
    with pytest.raises(measure.MeasureError):
        mismatch.cells(CELLS.replace("pa_unit", "other_unit"))


def cell_vectors(code=32, ratio=1.02, lead_deg=1.5, unit_a=2e-3, stop_clocks=1.5):
    time = np.linspace(0, stop_clocks * reduced.CLOCK_S + 20e-12, 6001)
    angle = 2 * math.pi * F0 * time
    half = lambda amplitude, degrees: 0.5 * amplitude * np.cos(angle + math.radians(degrees))
    group = (code - 1) * unit_a
    return {
        "time": time,
        "i(vcellp)": 3e-3 + half(ratio * unit_a, 40 + lead_deg),
        "i(vcelln)": 3e-3 - half(ratio * unit_a, 40 + lead_deg),
        "i(vonp)": 0.09 + half(group, 40),
        "i(vonn)": 0.09 - half(group, 40),
    }


@pytest.mark.parametrize("ratio, lead_deg", [(1.02, 1.5), (0.97, -2.0)])
def test_contribution_against_the_groups_per_cell(ratio, lead_deg):
    found = mismatch.contribution(cell_vectors(ratio=ratio, lead_deg=lead_deg), 32)
    assert found["amplitude"] == pytest.approx(ratio, rel=1e-4)
    assert found["phase_deg"] == pytest.approx(lead_deg, abs=0.01)
    assert found["cell_a"] == pytest.approx(ratio * 2e-3, rel=1e-4)
    assert found["group_a"] == pytest.approx(2e-3, rel=1e-4)


def test_contribution_needs_its_currents_and_window():
    vectors = cell_vectors()
    del vectors["i(vonn)"]
    with pytest.raises(raw.RawError):
        mismatch.contribution(vectors, 32)
    with pytest.raises(measure.MeasureError):
        mismatch.contribution(cell_vectors(stop_clocks=1.0), 32)
    with pytest.raises(measure.MeasureError):
        mismatch.contribution(cell_vectors(code=1), 1)


def seeds_of(amplitudes, phases):
    return {seed: {"amplitude": 1 + value / 100, "phase_deg": phase}
            for seed, (value, phase) in enumerate(zip(amplitudes, phases), start=1)}


def test_summary_spread_and_worst_in_either_order():
    found = mismatch.summary(seeds_of([1.0, -1.0, 3.0, -3.5], [0.2, -0.6, 0.1, 0.3]))
    assert found["unit_amplitude_mean_pct"] == pytest.approx(-0.125)
    assert found["unit_amplitude_sigma_pct"] == pytest.approx(np.std([1.0, -1.0, 3.0, -3.5], ddof=1))
    assert found["unit_amplitude_worst_pct"] == pytest.approx(-3.375)
    assert found["unit_amplitude_worst_seed"] == 4
    assert found["unit_phase_worst_deg"] == pytest.approx(-0.6)
    assert found["unit_phase_worst_seed"] == 2
    swapped = mismatch.summary(seeds_of([-3.5, 3.0, -1.0, 1.0], [0.3, 0.1, -0.6, 0.2]))
    assert swapped["unit_amplitude_worst_pct"] == pytest.approx(-3.375)
    assert swapped["unit_amplitude_worst_seed"] == 1
    assert swapped["unit_phase_worst_seed"] == 3


def test_summary_needs_two_finite_seeds():
    with pytest.raises(measure.MeasureError):
        mismatch.summary(seeds_of([1.0], [0.1]))
    with pytest.raises(measure.MeasureError):
        mismatch.summary(seeds_of([1.0, float("nan")], [0.1, 0.2]))


def test_a_failed_simulation_raises(tmp_path):
    deck = "broken deck\nx1 a 0 nokit_cell\n.control\ntran 1p 10p\nwrite reduced.raw\n.endc\n.end\n"
    with pytest.raises(mismatch.SimulationError):
        mismatch.simulate(tmp_path / "seed01", deck, HEADER, 1)


def square(time, rise_s, duty, edge=30e-12, vdd=1.2):
    """A periodic trapezoid whose mid-level rising crossings sit at rise_s + k PERIOD."""
    phase = np.mod(time - rise_s + edge / 2, PERIOD)
    high = duty * PERIOD
    up = np.clip(phase / edge, 0, 1)
    down = np.clip((phase - high) / edge, 0, 1)
    return vdd * (up - down)


def carrier_vectors(lop_rise=100e-12, lon_fall=98e-12, lop_duty=0.52, lon_duty=0.48, pre_shift=0.0, vdd=1.2,
                    cells=None):
    """Lines and switch gates as trapezoids; cells maps each probed cell to its gates' (rise, fall, p duty, n duty)."""
    time = np.sort(np.concatenate((np.linspace(0, 12 * PERIOD, 13501), np.random.default_rng(5).uniform(0, 12 * PERIOD, 3000))))
    cells = cells or {"xcella": (lop_rise + 60e-12, lon_fall + 60e-12, lop_duty, lon_duty),
                      "xcellb": (lop_rise + 61e-12, lon_fall + 60e-12, lop_duty, lon_duty)}
    vectors = {
        "time": time,
        "v(vdd)": np.full_like(time, vdd),
        "v(vsscell)": np.zeros_like(time),
        "v(lopcell)": square(time, lop_rise, lop_duty, vdd=vdd),
        "v(loncell)": square(time, lon_fall + (1 - lon_duty) * PERIOD, lon_duty, vdd=vdd),
        "v(prpcell)": square(time, lop_rise + pre_shift, 0.5, vdd=vdd),
        "v(prncell)": square(time, lop_rise + PERIOD / 2, 0.5, vdd=vdd),
    }
    for cell, (rise, fall, duty_p, duty_n) in cells.items():
        vectors[f"v({cell}.gatep)"] = square(time, rise, duty_p, vdd=vdd)
        vectors[f"v({cell}.gaten)"] = square(time, fall + (1 - duty_n) * PERIOD, duty_n, vdd=vdd)
    return vectors


@pytest.mark.parametrize("vdd", [1.2, 1.0])
def test_carrier_skew_and_duty_from_known_edges(vdd):
    found = carrier_post.figures(carrier_vectors(vdd=vdd))
    # lop rises 2 ps after lon falls, and falls 2 ps after lon rises (52% against 48%)
    assert found["skew_rise_line_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["skew_fall_line_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["skew_line_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["duty_line_pct"] == pytest.approx(52.0, abs=0.02)
    assert found["skew_pre_ps"] == pytest.approx(0.0, abs=0.05)
    assert found["duty_pre_pct"] == pytest.approx(50.0, abs=0.02)
    # the gates of cell b sit 3 ps apart, those of cell a 2 ps
    assert found["skew_cella_ps"] == pytest.approx(2.0, abs=0.05)
    assert found["skew_cellb_ps"] == pytest.approx(3.0, abs=0.05)
    assert found["skew_ps"] == pytest.approx(3.0, abs=0.05)
    assert found["duty_pct"] == pytest.approx(52.0, abs=0.02)


def test_carrier_skew_is_the_path_delay_in_either_sign():
    early = carrier_post.figures(carrier_vectors(lop_rise=100e-12, lon_fall=101e-12, lop_duty=0.49, lon_duty=0.5))
    assert early["skew_rise_line_ps"] == pytest.approx(-1.0, abs=0.05)
    assert early["skew_fall_line_ps"] == pytest.approx(-1.0 - 0.01 * PERIOD * 1e12, abs=0.05)
    assert early["skew_line_ps"] == pytest.approx(1.0 + 0.005 * PERIOD * 1e12, abs=0.05)
    late = carrier_post.figures(carrier_vectors(lop_rise=104e-12, lon_fall=100e-12, lop_duty=0.49, lon_duty=0.5))
    assert late["skew_rise_line_ps"] == pytest.approx(4.0, abs=0.05)
    assert late["skew_line_ps"] == pytest.approx(4.0 - 0.005 * PERIOD * 1e12, abs=0.05)
    assert late["duty_line_pct"] == pytest.approx(49.0, abs=0.02)


@pytest.mark.parametrize("worse", ["xcella", "xcellb"])
def test_carrier_takes_the_worst_cell_in_either_order(worse):
    cells = {"xcella": (160e-12, 159e-12, 0.5, 0.5), "xcellb": (160e-12, 159e-12, 0.5, 0.5)}
    cells[worse] = (165e-12, 159e-12, 0.5, 0.5)
    found = carrier_post.figures(carrier_vectors(cells=cells))
    assert found[f"skew_{worse[1:]}_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["skew_ps"] == pytest.approx(6.0, abs=0.05)
    assert found["duty_pct"] == pytest.approx(50.0, abs=0.02)
    cells[worse] = (160e-12, 160e-12, 0.47, 0.52)
    found = carrier_post.figures(carrier_vectors(cells=cells))
    assert found["skew_ps"] == pytest.approx(0.005 * PERIOD * 1e12, abs=0.05)
    assert found["duty_pct"] == pytest.approx(47.0, abs=0.02)


def test_carrier_fails_without_partner_edges_or_vectors():
    with pytest.raises(measure.MeasureError):
        carrier_post.figures(carrier_vectors(pre_shift=PERIOD / 2))
    flat = carrier_vectors()
    flat["v(xcellb.gaten)"] = np.full_like(flat["time"], 1.2)
    with pytest.raises(measure.MeasureError):
        carrier_post.figures(flat)
    for name in ("v(prncell)", "v(xcella.gatep)", "v(vsscell)"):
        missing = carrier_vectors()
        del missing[name]
        with pytest.raises(raw.RawError):
            carrier_post.figures(missing)


ASCII_RAW = """Title: carrier
Plotname: Transient Analysis
Flags: real
No. Variables: 2
No. Points: {points}
Variables:
\t0\ttime\ttime
\t1\tv(lopcell)\tvoltage
Values:
0\t0.0
\t0.0
1\t1e-12
\t0.1
"""


@pytest.mark.parametrize("points", [2, 5])
def test_carrier_post_exits_non_zero_on_a_short_or_cut_file(tmp_path, monkeypatch, points):
    path = tmp_path / "carrier.raw"
    path.write_text(ASCII_RAW.format(points=points))
    monkeypatch.setattr(sys, "argv", ["carrier_post.py", str(path)])
    assert carrier_post.main() == 1
