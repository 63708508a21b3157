import math

import numpy as np
import pytest

import backoff
import full_post
import model as model_bench
import power_post
import powerup
import sweep
from polar_pa import array, blocks, measure, raw, reduced

F0 = 2.44e9


def trapezoid(time, delay, rise_ps, fall_ps, vdd=1.2):
    """A carrier-rate gate with linear edges, crossing half of vdd at 50% duty."""
    period = 1 / F0
    rise, fall = rise_ps * 1e-12, fall_ps * 1e-12
    falls = rise / 2 + period / 2 - fall / 2
    phase = np.mod(time - delay, period)
    return np.interp(phase, [0, rise, falls, falls + fall, period], [0, vdd, vdd, 0, 0])


def full_vectors(amplitude=1.6, drain_amps=0.04, core_amps=0.03, vdd=1.2, buffer_ps=330, driver_ps=100,
                 network_ps=60, envelope_ps=300, ampm_deg=5.0, rail_drop=0.12, feed_ohm=6.0, bleed_ohm=80.0,
                 edges_ps={"near": (50, 70), "far": (80, 60)}, threshold=0.3):
    clock = 8 / F0
    half = full_post.HALF_WINDOW[0] - 0.5
    time = np.linspace(0, (half + 2) * clock, int((half + 2) * 8 * 400) + 1)
    quiet = np.zeros_like(time)
    square = lambda delay, frequency: vdd * ((time >= delay) & (np.mod((time - delay) * frequency, 1.0) < 0.5))
    level = np.where(time > 2 * clock + envelope_ps * 1e-12, 1.5, 0.0)
    level = np.where(time > 4 * clock, amplitude, level)
    level = np.where(time > half * clock, 1.0, level)
    level = np.where(time > (half + 1) * clock, 0.0, level)
    shift = np.where((time > half * clock) & (time < (half + 1) * clock), np.radians(ampm_deg), 0.0)
    start = 10e-12
    gate_s = start + (buffer_ps + driver_ps) * 1e-12
    lag = 2 * math.pi * F0 * (gate_s + network_ps * 1e-12)
    vectors = {
        "time": time,
        "v(clk)": square(0.0, F0 / 8),
        "v(lo_p)": square(start, F0),
        "v(xpa.lop)": square(start + buffer_ps * 1e-12, F0),
        "v(rf_out)": -level * np.cos(2 * math.pi * F0 * time - math.pi / 2 - lag + shift),
        "v(supply_pa)": np.full_like(time, vdd),
        "i(vsupply_pa)": np.full_like(time, -drain_amps),
        "v(supply)": np.full_like(time, vdd),
        "i(vsupply)": np.full_like(time, -core_amps),
        "v(xpa.dpcell)": 1.2 + 1.0 * np.sin(2 * math.pi * F0 * time),
        "v(xpa.dncell)": 1.2 - 1.0 * np.sin(2 * math.pi * F0 * time),
        "v(xpa.vsscell)": quiet,
        "v(vdd)": np.full_like(time, vdd),
        "v(xpa.vpre)": np.full_like(time, vdd - rail_drop),
        "i(vfeedcopy)": np.full_like(time, 0.1 / feed_ohm),
        "i(vbleedcopy)": np.full_like(time, 0.1 / bleed_ohm),
    }
    for line in ("lopcell", "loncell", "prpcell", "prncell"):
        vectors[f"v(xpa.{line})"] = quiet + 0.6
    for bit in range(1, 64):
        vectors[f"v(xpa.en{bit})"] = np.where((time > 4.02 * clock) & (time < (half + 0.2) * clock), vdd, 0.0)
    vectors["v(xpa.en1)"] = np.where((time > 2.02 * clock) & (time < (half + 1.2) * clock), vdd, 0.0)
    for cell in array.cells():
        for side in "pn":
            for name in array.INNER:
                vectors[f"v({array.inner(cell, name + side)})"] = quiet + 0.6
            vectors[f"v({array.inner(cell, 'gate' + side)})"] = quiet + 1.0
            vectors[f"v({array.inner(cell, 'source' + side)})"] = quiet + 0.3
    vectors[f"v({array.inner('xpa.xarray.xr0c0', 'gatep')})"] = square(gate_s, F0)

    # probe cells' gates, n half a period after p, and the carrier inputs
    for place, (rise_ps, fall_ps) in edges_ps.items():
        cell = full_post.GATE_CELLS[place]
        vectors[f"v({cell}_gatep)"] = trapezoid(time, gate_s, rise_ps, fall_ps, vdd)
        vectors[f"v({cell}_gaten)"] = trapezoid(time, gate_s + 0.5 / F0, rise_ps, fall_ps, vdd)
    vectors["v(threshold)"] = np.full_like(time, threshold)
    vectors["v(vss)"] = quiet
    vectors["v(lo_n)"] = vdd - vectors["v(lo_p)"]
    for side, carrier in (("p", vectors["v(lo_p)"]), ("n", vectors["v(lo_n)"])):
        vectors[full_post.carrier_input_node(side, "first")] = vdd - carrier
        vectors[full_post.carrier_input_node(side, "gated")] = vdd - carrier
        vectors[full_post.carrier_input_node(side, "stack")] = np.full_like(time, vdd)
    return vectors


def overlap_pct(rise_ps, fall_ps, threshold=0.3, vdd=1.2):
    """Both trapezoids of a cell stand above threshold for (rise + fall)(1 - 2 threshold / vdd) a period."""
    return 100 * (rise_ps + fall_ps) * 1e-12 * (1 - 2 * threshold / vdd) * F0


def test_full_figures_from_known_waveforms():
    found = full_post.figures(full_vectors())
    pout_w = 1.6**2 / 100
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(pout_w / 1e-3), abs=0.01)
    assert found["de_pct"] == pytest.approx(100 * pout_w / (1.2 * 0.04), rel=1e-3)
    assert found["de_all_pct"] == pytest.approx(100 * pout_w / (1.2 * 0.07), rel=1e-3)
    assert found["pdc_total_mw"] == pytest.approx(1e3 * 1.2 * 0.07, rel=1e-3)
    assert found["hv_vds_max_v"] == pytest.approx(2.2 - 0.3, abs=1e-3)
    assert found["lv_v_max_v"] == pytest.approx(1.2, abs=1e-3)
    assert found["lv_all_v_max_v"] == pytest.approx(1.2, abs=1e-3)
    rail_amps = 0.12 / 6.0 - (1.2 - 0.12) / 80.0
    assert found["precharge_ma"] == pytest.approx(1e3 * rail_amps, rel=1e-3)
    assert found["precharge_fc"] == pytest.approx(1e15 * rail_amps / F0, rel=1e-3)
    assert found["ampm_32_63_deg"] == pytest.approx(5.0, abs=0.2)
    assert found["envelope_delay_ps"] == pytest.approx(300, abs=8)
    assert found["carrier_delay_ps"] == pytest.approx(490, abs=5)


def test_full_timing_follows_each_delay_and_the_sign_of_the_phase():
    late = full_post.figures(full_vectors(buffer_ps=200, driver_ps=60, network_ps=130, envelope_ps=600, ampm_deg=-7.0))
    assert late["carrier_delay_ps"] == pytest.approx(390, abs=5)
    assert late["envelope_delay_ps"] == pytest.approx(600, abs=8)
    assert late["ampm_32_63_deg"] == pytest.approx(7.0, abs=0.2)


@pytest.mark.parametrize("side, other", [("p", "n"), ("n", "p")])
def test_full_stress_finds_the_worst_cell_on_either_side(side, other):
    vectors = full_vectors()
    cell = array.cells()[37]
    vectors[f"v({cell}_source{side})"] = vectors[f"v({cell}_source{side})"] - 0.5
    vectors[f"v({cell}_gate{other})"] = vectors[f"v({cell}_gate{other})"] + 0.31
    found = full_post.figures(vectors)
    assert found["hv_vds_max_v"] == pytest.approx(2.2 - (0.3 - 0.5), abs=1e-3)
    assert found["lv_v_max_v"] == pytest.approx(1.31, abs=1e-3)
    vectors[f"v({array.cells()[3]}_source{other})"] = vectors[f"v({array.cells()[3]}_source{other})"] + 1.1
    assert full_post.figures(vectors)["lv_v_max_v"] == pytest.approx(1.4, abs=1e-3)


@pytest.mark.parametrize("node, expected", [("preg", 1.2 + 0.15), ("load", 1.2 - (-0.15))])
def test_full_thin_oxide_stress_covers_every_device(node, expected):
    vectors = full_vectors()
    cell = array.cells()[50]
    level = 1.2 + 0.15 if node == "preg" else -0.15
    vectors[f"v({cell}_{node}n)"] = vectors[f"v({cell}_{node}n)"] * 0 + level
    found = full_post.figures(vectors)
    assert found["lv_all_v_max_v"] == pytest.approx(expected, abs=1e-3)
    assert found["lv_v_max_v"] == pytest.approx(1.2, abs=1e-3)


def test_full_gate_edges_and_overlap_from_known_gates():
    found = full_post.figures(full_vectors())
    for code in (63, 32):
        assert found[f"gate_rise_ps_code{code}_near_p"] == pytest.approx(0.8 * 50, abs=1)
        assert found[f"gate_fall_ps_code{code}_near_n"] == pytest.approx(0.8 * 70, abs=1)
        assert found[f"gate_rise_ps_code{code}_far_n"] == pytest.approx(0.8 * 80, abs=1)
        assert found[f"gate_fall_ps_code{code}_far_p"] == pytest.approx(0.8 * 60, abs=1)
        assert found[f"gate_swing_v_code{code}_far_p"] == pytest.approx(1.2, abs=1e-3)
        assert found[f"overlap_pct_code{code}_near"] == pytest.approx(overlap_pct(50, 70), abs=0.3)
        assert found[f"overlap_pct_code{code}_far"] == pytest.approx(overlap_pct(80, 60), abs=0.3)
    assert found["switch_threshold_v"] == pytest.approx(0.3)
    assert found["overlap_pct_max"] == pytest.approx(overlap_pct(80, 60), abs=0.3)


@pytest.mark.parametrize("near, far", [((40, 40), (90, 90)), ((90, 90), (40, 40))])
def test_full_overlap_takes_the_worst_cell_either_way(near, far):
    found = full_post.figures(full_vectors(edges_ps={"near": near, "far": far}))
    assert found["overlap_pct_max"] == pytest.approx(overlap_pct(90, 90), abs=0.3)


def test_full_overlap_falls_with_a_higher_threshold_and_vanishes_at_half_supply():
    low = full_post.figures(full_vectors(threshold=0.2))["overlap_pct_code63_near"]
    high = full_post.figures(full_vectors(threshold=0.45))["overlap_pct_code63_near"]
    assert low == pytest.approx(overlap_pct(50, 70, 0.2), abs=0.3)
    assert high == pytest.approx(overlap_pct(50, 70, 0.45), abs=0.3)
    assert full_post.figures(full_vectors(threshold=0.61))["overlap_pct_max"] == 0


def test_full_carrier_inputs_join_the_thin_oxide_figure_either_way():
    # 170 mV of carrier-rate ground bounce under carrier_buf lifts lo_p against its vss
    vectors = full_vectors()
    vectors["v(vss)"] = -0.17 * np.sin(2 * math.pi * F0 * vectors["time"])
    found = full_post.figures(vectors)
    assert found["lv_input_v_max_v"] == pytest.approx(1.2 + 0.17, abs=2e-3)
    assert found["lv_all_v_max_v"] == pytest.approx(1.2 + 0.17, abs=2e-3)

    vectors["v(vss)"] = vectors["v(vss)"] * 0.5
    cell = array.cells()[50]
    vectors[f"v({cell}_pregn)"] = vectors[f"v({cell}_pregn)"] * 0 + 1.2 + 0.15
    found = full_post.figures(vectors)
    assert found["lv_input_v_max_v"] == pytest.approx(1.2 + 0.085, abs=2e-3)
    assert found["lv_all_v_max_v"] == pytest.approx(1.35, abs=1e-3)


def test_full_gate_figures_fail_on_a_flat_gate_or_a_missing_threshold():
    vectors = full_vectors()
    vectors[f"v({full_post.GATE_CELLS['far']}_gaten)"] = np.full_like(vectors["time"], 1.2)
    with pytest.raises(measure.MeasureError, match="does not move"):
        full_post.figures(vectors)
    vectors = full_vectors()
    del vectors["v(threshold)"]
    with pytest.raises(raw.RawError, match="threshold"):
        full_post.figures(vectors)
    vectors = full_vectors()
    del vectors[full_post.carrier_input_node("n", "gated")]
    with pytest.raises(raw.RawError, match="rn1"):
        full_post.figures(vectors)


def test_full_fails_without_a_node_or_with_no_drain_power():
    vectors = full_vectors()
    del vectors[f"v({array.cells()[5]}_gaten)"]
    with pytest.raises(Exception, match="gaten"):
        full_post.figures(vectors)
    with pytest.raises(measure.MeasureError):
        full_post.figures(full_vectors(drain_amps=0.0))


def test_sweep_schedule_presents_codes_on_falling_edges():
    changes, windows, end = sweep.schedule(8, 15)
    clock = sweep.CLOCK_S
    assert changes[0] == (0.0, 7)
    assert changes[1][0] == pytest.approx(2.5 * clock) and changes[1][1] == 8
    assert changes[-1][0] == pytest.approx(9.5 * clock) and changes[-1][1] == 15
    assert windows[8] == pytest.approx(5 * clock - 4 / F0)
    assert windows[7] == pytest.approx(4 * clock - 4 / F0)
    assert windows[15] + 4 / F0 == pytest.approx(end - 20e-12)


def test_sweep_bit_source_levels():
    changes = [(0.0, 5), (1e-9, 6)]
    text = sweep.bit_source(0, changes)
    assert text.startswith("vcode0 code0_source 0 pwl(0 {vdd*1}")
    assert "{vdd*0})" in text.split("\n")[0]
    assert sweep.bit_source(2, changes).count("{vdd*1}") == 1


def sweep_codes(amplitude, phase=lambda code: 0.0, drain=lambda code: 0.05):
    return {code: (amplitude(code), phase(code), drain(code)) for code in range(64)}


def test_sweep_summary_of_a_linear_dac():
    per_code = sweep_codes(lambda code: 0.03 * code + 1e-4)
    found = sweep.summary(per_code)
    assert found["rising_steps"] == 63
    assert found["backoff_code"] == 32
    amplitude = 0.03 * 32 + 1e-4
    assert found["de_backoff_pct"] == pytest.approx(100 * amplitude**2 / 100 / 0.05, rel=1e-6)
    assert found["ampm_deg"] == pytest.approx(0.0)


def test_sweep_summary_counts_a_fall_and_the_phase_spread():
    per_code = sweep_codes(lambda code: 0.03 * code + 1e-4 - 0.04 * (code == 40), phase=lambda code: 0.1 * (code - 32))
    found = sweep.summary(per_code)
    assert found["rising_steps"] == 62
    assert found["ampm_deg"] == pytest.approx(3.1)
    missing = sweep_codes(lambda code: 0.03 * code + 1e-4)
    del missing[17]
    with pytest.raises(measure.MeasureError):
        sweep.summary(missing)


def test_full_fails_when_the_decoder_did_not_switch():
    vectors = full_vectors()
    vectors["v(xpa.en63)"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError, match="en63"):
        full_post.figures(vectors)
    vectors = full_vectors()
    vectors["v(xpa.en1)"] = np.full_like(vectors["time"], 1.2)
    with pytest.raises(measure.MeasureError, match="still high"):
        full_post.figures(vectors)



def test_full_power_window_must_follow_the_last_enable_step_by_16_ns():
    clock = 8 / F0
    vectors = full_vectors()
    time = vectors["time"]
    late = (full_post.FULL_WINDOW[0] * clock - 15e-9) / clock
    vectors["v(xpa.en63)"] = np.where((time > late * clock) & (time < (full_post.HALF_WINDOW[0] - 0.3) * clock), 1.2, 0.0)
    with pytest.raises(measure.MeasureError, match="after the last enable step"):
        full_post.figures(vectors)
    vectors["v(xpa.en63)"] = np.where((time > (late - 0.4) * clock) & (time < (full_post.HALF_WINDOW[0] - 0.3) * clock), 1.2, 0.0)
    assert full_post.figures(vectors)["pdc_total_mw"] == pytest.approx(84.0, rel=1e-3)


def power_vectors(drain_amps=0.07, core_amps=0.1, amplitude=1.7, vdd=1.2, step_clocks=2.02, stop_clocks=9.0):
    clock = 8 / F0
    time = np.linspace(0, stop_clocks * clock, int(stop_clocks * 8 * 400) + 1)
    # a supply ring after the enable step, which dies before the window
    ring = 0.02 * np.exp(-(time - step_clocks * clock) / 2e-9) * np.sin(2 * math.pi * time / 10e-9) * (time > step_clocks * clock)
    return {
        "time": time,
        "v(supply)": np.full_like(time, vdd),
        "v(supply_pa)": np.full_like(time, vdd),
        "v(vdd)": np.full_like(time, vdd),
        "v(vdd_pa)": np.full_like(time, vdd),
        "i(vsupply)": -(core_amps + ring),
        "i(vsupply_pa)": np.full_like(time, -drain_amps),
        "v(rf_out)": amplitude * np.cos(2 * math.pi * F0 * time),
        "v(xpa.en1)": np.where(time > step_clocks * clock, vdd, 0.0),
        "v(xpa.en63)": np.where(time > step_clocks * clock, vdd, 0.0),
    }


def test_power_figures_from_known_waveforms():
    found = power_post.figures(power_vectors())
    assert found["pdc_total_mw"] == pytest.approx(1e3 * 1.2 * 0.17, rel=1e-3)
    assert found["pdc_vdd_mw"] == pytest.approx(120.0, rel=1e-3)
    assert found["pdc_drain_mw"] == pytest.approx(84.0, rel=1e-3)
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(1.7**2 / 100 / 1e-3), abs=0.01)
    assert found["de_pct"] == pytest.approx(100 * 1.7**2 / 100 / 0.084, rel=1e-3)
    assert found["settle_ns"] == pytest.approx(5.98 * 8 / F0 * 1e9, abs=0.05)
    larger = power_post.figures(power_vectors(drain_amps=0.09, core_amps=0.08))
    assert larger["pdc_drain_mw"] > larger["pdc_vdd_mw"]


def test_power_fails_before_the_supplies_settle_or_without_a_step():
    with pytest.raises(measure.MeasureError, match="under 16 ns"):
        power_post.figures(power_vectors(step_clocks=4.0))
    vectors = power_vectors()
    vectors["v(xpa.en63)"] = np.zeros_like(vectors["time"])
    with pytest.raises(measure.MeasureError, match="en63"):
        power_post.figures(vectors)
    vectors = power_vectors()
    del vectors["i(vsupply_pa)"]
    with pytest.raises(raw.RawError):
        power_post.figures(vectors)
    with pytest.raises(measure.MeasureError, match="deliver"):
        power_post.figures(power_vectors(drain_amps=0.0))

def model_vectors(powers_dbm, envelope_ps=600, buffer_ps=330, driver_ps=100, network_ps=60, vdd=1.2):
    clock = 8 / F0
    _, windows, end = model_bench.agreement_plan()
    time = np.linspace(0, end, int(end * F0 * 400) + 1)
    square = lambda delay: vdd * ((time >= delay) & (np.mod((time - delay) * F0, 1.0) < 0.5))
    level = np.zeros_like(time)
    for index, code in enumerate(model_bench.AGREEMENT_CODES):
        amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (powers_dbm[code] / 10))
        level = np.where(time > (index + 2) * clock + (envelope_ps * 1e-12 if index == 0 else 0.0), amplitude, level)
    start = 10e-12
    gate_s = start + (buffer_ps + driver_ps) * 1e-12
    lag = 2 * math.pi * F0 * (gate_s + network_ps * 1e-12)
    return {
        "time": time,
        "v(clk)": vdd * (np.mod(time * F0 / 8, 1.0) < 0.5),
        "v(lo_p)": square(start),
        "v(xpa.lop)": square(start + buffer_ps * 1e-12),
        f"v({model_bench.PROBE})": square(gate_s),
        "v(rf_out)": -level * np.cos(2 * math.pi * F0 * time - math.pi / 2 - lag),
    }


POWERS = {63: 14.5, 52: 14.2, 40: 13.7, 32: 13.1, 24: 11.8, 16: 9.4, 8: 4.3, 4: -1.2}


def test_model_agreement_reads_each_code_and_the_skew():
    powers, skew = model_bench.agreement_figures(model_vectors(POWERS), 1.2)
    assert powers == pytest.approx(POWERS, abs=0.01)
    # one clock plus the envelope delay less the carrier delay, against the published 3.58 ns
    expected = 8 / F0 + 600e-12 - (330 + 100 + 60) * 1e-12 - 3.58e-9
    assert skew == pytest.approx(expected, abs=8e-12)


@pytest.mark.parametrize("buffer_ps", [
    380,
    pytest.param(430, marks=pytest.mark.xfail(strict=True, reason="each carrier segment is timed within one period "
                                              "in the code-63 window, so a buffer longer than a period (410 ps) aliases")),
])
def test_model_skew_follows_each_path_with_its_sign(buffer_ps):
    _, late = model_bench.agreement_figures(model_vectors(POWERS, envelope_ps=900), 1.2)
    _, slow_carrier = model_bench.agreement_figures(model_vectors(POWERS, buffer_ps=buffer_ps), 1.2)
    _, nominal = model_bench.agreement_figures(model_vectors(POWERS), 1.2)
    assert late - nominal == pytest.approx(300e-12, abs=10e-12)
    assert slow_carrier - nominal == pytest.approx(-(buffer_ps - 330) * 1e-12, abs=10e-12)


def test_model_agreement_fails_without_the_gate_probe():
    vectors = model_vectors(POWERS)
    del vectors[f"v({model_bench.PROBE})"]
    with pytest.raises(raw.RawError):
        model_bench.agreement_figures(vectors, 1.2)


def test_model_phase_noise_from_input_noise():
    # 1 mV over lo_p's 1.2 V in 25 ps is 20.8 fs, 0.319 mrad at 2.44 GHz
    assert model_bench.carrier_phase_noise(1e-3, 1.2) == pytest.approx(2 * math.pi * F0 * 1e-3 * 25e-12 / 1.2)
    assert model_bench.carrier_phase_noise(2e-3, 1.2) == pytest.approx(2 * model_bench.carrier_phase_noise(1e-3, 1.2))


@pytest.mark.parametrize("log", ["", "figures 1 2\nfigures 3\n", "figures 1e-3 nan\n", "figures  \n", "figures 1 x\n"])
def test_block_figures_fail_on_a_garbled_log(log):
    with pytest.raises(blocks.SimulationError):
        blocks.figures("cell", log)


def test_block_figures_read_their_line():
    assert blocks.figures("cell", "noise\nfigures 4.6e-4 2.27e-03\nend\n") == [4.6e-4, 2.27e-3]


def backoff_vectors(amplitudes, drain_amps, vdd=1.2, core_amps=0.05, codes=(19, 20, 21)):
    _, windows, end = backoff.plan(codes)
    time = np.linspace(0, end, int(end * F0 * 200) + 1)
    level = np.zeros_like(time)
    current = np.zeros_like(time)
    for code, start in sorted(windows.items(), key=lambda item: item[1]):
        later = time > start - 4 / F0
        level = np.where(later, amplitudes[code], level)
        current = np.where(later, drain_amps[code], current)
    return {
        "time": time,
        "v(rf_out)": level * np.sin(2 * math.pi * F0 * time),
        "v(lo_p)": vdd * (np.mod(time * F0, 1.0) < 0.5),
        "v(supply_pa)": np.full_like(time, vdd),
        "i(vsupply_pa)": -current,
        "v(supply)": np.full_like(time, vdd),
        "i(vsupply)": np.full_like(time, -core_amps),
    }


DRAIN = {63: 0.08, 19: 0.026, 20: 0.028, 21: 0.03}


def test_backoff_plan_rises_one_code_at_a_time_and_ends_at_full_code():
    changes, windows, end = backoff.plan((19, 20, 21))
    clock = 8 / F0
    assert changes == [(0.0, 18), (pytest.approx(2.5 * clock), 19), (pytest.approx(4.5 * clock), 20),
                       (pytest.approx(6.5 * clock), 21), (pytest.approx(8.5 * clock), 63)]
    assert windows[19] == pytest.approx(6 * clock - 4 / F0)
    assert windows[21] == pytest.approx(10 * clock - 4 / F0)
    assert windows[63] == pytest.approx(13 * clock - 4 / F0)
    assert 18 not in windows
    assert end == pytest.approx(13 * clock + 20e-12)
    for codes in ((19, 63), (20, 19), (19, 21), (19,), (0, 1)):
        with pytest.raises(ValueError):
            backoff.plan(codes)


@pytest.mark.parametrize("half_at, expected", [(19.6, 20), (20.4, 20), (20.6, 21), (19.4, 19)])
def test_backoff_reads_the_nearest_code_and_its_efficiency(half_at, expected):
    # amplitude linear in code, with half of code 63's at code half_at
    full = 1.6
    amplitudes = {code: full * code / (2 * half_at) for code in (19, 20, 21)} | {63: full}
    found = backoff.summary(backoff.code_figures(backoff_vectors(amplitudes, DRAIN), backoff.plan((19, 20, 21))[1]))
    assert found["backoff_code"] == expected
    pout_w = amplitudes[expected] ** 2 / 100
    assert found["de_backoff_pct"] == pytest.approx(100 * pout_w / (1.2 * DRAIN[expected]), rel=2e-3)
    assert found["de_all_backoff_pct"] == pytest.approx(100 * pout_w / (1.2 * (DRAIN[expected] + 0.05)), rel=2e-3)
    assert found["pout_full_dbm"] == pytest.approx(10 * math.log10(full**2 / 100 / 1e-3), abs=0.01)
    assert found["backoff_db"] == pytest.approx(20 * math.log10(full / amplitudes[expected]), abs=0.01)
    assert found["de_pct_code19"] == pytest.approx(100 * amplitudes[19] ** 2 / 100 / (1.2 * 0.026), rel=2e-3)


def test_backoff_fails_when_the_codes_miss_6_db_or_a_reading_is_bad():
    windows = backoff.plan((19, 20, 21))[1]
    # every code above half amplitude: 6 dB lies under code 19
    amplitudes = {63: 1.6, 19: 1.0, 20: 1.1, 21: 1.2}
    with pytest.raises(measure.MeasureError, match="outside codes 19 to 21"):
        backoff.summary(backoff.code_figures(backoff_vectors(amplitudes, DRAIN), windows))
    amplitudes = {63: 1.6, 19: 0.75, 20: 0.8, 21: 0.85}
    with pytest.raises(measure.MeasureError, match="code 20"):
        backoff.code_figures(backoff_vectors(amplitudes, {**DRAIN, 20: 0.0}), windows)
    vectors = backoff_vectors(amplitudes, DRAIN)
    del vectors["i(vsupply_pa)"]
    with pytest.raises(raw.RawError):
        backoff.code_figures(vectors, windows)
    with pytest.raises(measure.MeasureError):
        backoff.summary({63: (1.6, 0.08, 0.05)})


def powerup_vectors(ramp=5e-9, vdd=1.26, lift=0.008, peak=1.30, ready_after=7e-9, amplitude=1.5, drain_peak=2.5):
    moments = powerup.timing(ramp)
    time = np.linspace(0, moments["stop"], int(moments["stop"] * F0 * 100) + 1)
    quiet = np.zeros_like(time)
    up = lambda start, stop, level: level * np.clip((time - start) / (stop - start), 0, 1)
    supply = up(powerup.VDD_ON_S, moments["vdd_up"], vdd)
    drain = up(moments["drain_on"], moments["drain_up"], vdd)
    drain += lift * np.exp(-(((time - moments["enable"] - 3e-9) / 1e-9) ** 2))
    drain += (peak - vdd) * np.exp(-(((time - moments["drain_up"] - 2e-9) / 1e-9) ** 2))
    ready = 0.05 + up(moments["drain_on"] + ready_after, moments["drain_on"] + ready_after + 100e-12, vdd - 0.05)
    carrier = lambda delay: vdd * (np.mod(time * F0 - delay, 1.0) < 0.5)
    vectors = {
        "time": time,
        "v(supply)": supply,
        "v(vdd)": supply,
        "v(vdd_pa)": drain,
        "v(vss)": quiet,
        "v(ready)": ready,
        "v(en)": up(moments["enable"], moments["enable"] + 50e-12, vdd),
        "i(vsupply_pa)": 2e-3 * (time < moments["drain_on"]),
        "v(vpre)": supply - 0.1,
        "v(rf_out)": np.where(time > moments["drain_up"], amplitude, 0.0) * np.cos(2 * math.pi * F0 * time),
        "v(lo_p)": carrier(0.0),
        "v(lo_n)": carrier(0.5),
        "v(dpcell)": 1.2 + (drain_peak - 1.2) * np.sin(2 * math.pi * F0 * time),
        "v(dncell)": 1.2 - (drain_peak - 1.2) * np.sin(2 * math.pi * F0 * time),
    }
    for name in ("lopcell", "loncell", "prpcell", "prncell", "vsscell"):
        vectors[f"v({name})"] = quiet + (0.0 if name == "vsscell" else 0.6)
    for group in ("xon", "xoff"):
        for side in "pn":
            for name in array.INNER:
                vectors[f"v({group}.{name}{side})"] = quiet + 0.6
            vectors[f"v({group}.source{side})"] = quiet + 0.3
            vectors[f"v({group}.preg{side})"] = supply - 0.05
    for side, lo in (("p", "v(lo_p)"), ("n", "v(lo_n)")):
        vectors[full_post.carrier_input_node(side, "first", "")] = vdd - vectors[lo]
        vectors[full_post.carrier_input_node(side, "gated", "")] = vdd - vectors[lo]
        vectors[full_post.carrier_input_node(side, "stack", "")] = supply
    return vectors


def test_powerup_figures_from_known_waveforms():
    found = powerup.figures(powerup_vectors(), 5e-9)
    assert found["vdd_pa_lift_v"] == pytest.approx(0.008, abs=2e-4)
    assert found["vdd_pa_peak_v"] == pytest.approx(1.30, abs=2e-3)
    assert found["vdd_pa_average_peak_v"] == pytest.approx(1.30, abs=2e-3)
    assert found["vdd_average_peak_v"] == pytest.approx(1.26, abs=1e-3)
    assert found["vdd_pa_back_ma"] == pytest.approx(2.0)
    assert found["ready_low_v"] == pytest.approx(0.05, abs=1e-3)
    assert found["ready_rise_ns"] == pytest.approx(7.05, abs=0.01)
    assert found["en63_high_v"] == pytest.approx(1.26, abs=1e-3)
    assert found["precharge_vsgp_v"] == pytest.approx(-0.05, abs=1e-3)
    assert found["hv_vds_max_v"] == pytest.approx(2.5 - 0.3, abs=2e-3)
    assert found["lv_input_v_max_v"] == pytest.approx(1.26, abs=1e-3)
    assert found["pout_dbm"] == pytest.approx(10 * math.log10(1.5**2 / 100 / 1e-3), abs=0.02)


@pytest.mark.parametrize("group, side", [("xon", "n"), ("xoff", "p")])
def test_powerup_stress_takes_either_group_and_the_inputs(group, side):
    vectors = powerup_vectors()
    vectors[f"v({group}.source{side})"] = vectors[f"v({group}.source{side})"] - 0.4
    vectors[f"v({group}.preb{side})"] = vectors[f"v({group}.preb{side})"] * 0 - 0.1
    found = powerup.figures(vectors, 5e-9)
    assert found["hv_vds_max_v"] == pytest.approx(2.5 - (0.3 - 0.4), abs=2e-3)
    assert found["lv_all_v_max_v"] == pytest.approx(1.26 + 0.1, abs=2e-3)
    assert found["lv_array_v_max_v"] == pytest.approx(1.26 + 0.1, abs=2e-3)
    vectors["v(vss)"] = vectors["v(vss)"] - 0.2
    found = powerup.figures(vectors, 5e-9)
    assert found["lv_all_v_max_v"] == pytest.approx(1.26 + 0.2, abs=2e-3)
    assert found["lv_input_v_max_v"] == pytest.approx(1.26 + 0.2, abs=2e-3)
    assert found["lv_array_v_max_v"] == pytest.approx(1.26 + 0.1, abs=2e-3)


def test_powerup_cycle_average_removes_the_carrier_ripple():
    time = np.linspace(0, 20e-9, 20001)
    ripple = 1.25 + 0.06 * np.sin(2 * math.pi * F0 * time) + 0.01 * np.exp(-(((time - 10e-9) / 2e-9) ** 2))
    assert powerup.cycle_average_peak(time, ripple, 0, 20e-9) == pytest.approx(1.26, abs=5e-4)
    assert powerup.cycle_average_peak(time, -ripple, 0, 20e-9) == pytest.approx(-1.25, abs=5e-4)
    with pytest.raises(measure.MeasureError):
        powerup.cycle_average_peak(time, ripple, 19.9e-9, 20e-9)


def test_powerup_fails_without_ready_an_enable_or_the_whole_run():
    with pytest.raises(measure.MeasureError, match="ready never rises"):
        powerup.figures(powerup_vectors(ready_after=40e-9), 5e-9)
    vectors = powerup_vectors()
    vectors["v(en)"] = vectors["v(en)"] * 0.5
    with pytest.raises(measure.MeasureError, match="enable"):
        powerup.figures(vectors, 5e-9)
    with pytest.raises(measure.MeasureError, match="before the sequence"):
        powerup.figures(powerup_vectors(), 8e-9)
    vectors = powerup_vectors()
    del vectors["v(xoff.prebn)"]
    with pytest.raises(raw.RawError):
        powerup.figures(vectors, 5e-9)


def test_decks_return_the_core_and_the_secondary_through_their_own_bonds():
    changes, _, end = backoff.plan((19, 20, 21))
    whole = sweep.deck("header.spice", "cells.spice", "", changes, end)
    assert "xpa vdd_pa vdd vss vss_rf lo_p" in whole
    grouped = reduced.deck("header.spice", "cells.spice", 32)
    assert "xout dp dn vdd_pa rf_out vss vss_rf pa_network" in grouped
    assert "xcarrier lo_p lo_n lop lon vdd vss ready" in grouped
    for text in (whole, grouped):
        assert "lbond bond 0 0.3n" in text and "lbond_rf bond_rf 0 0.3n" in text
        assert "rload rf_out 0 50" in text


def test_powerup_deck_ramps_both_supplies_on_the_reduced_circuit():
    text = powerup.deck("header.spice", "cells.spice", 100e-9)
    assert text.startswith("* polar_pa power-up on the reduced circuit")
    assert "vsupply supply 0 pwl(0 0 5.000000e-10 0 1.005000e-07 {vdd})" in text
    assert "vsupply_pa supply_pa 0 pwl(0 0 1.105000e-07 0 2.105000e-07 {vdd})" in text
    assert "ben enable vss v=v(vdd,vss)*v(enable_unit)" in text
    assert "ven enable" not in text and "write powerup.raw" in text
