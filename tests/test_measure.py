import math

import numpy as np
import pytest

from polar_pa import measure

F0 = 2.44e9


def uneven_time(stop, points=4000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, points)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def test_fundamental_amplitude_and_phase():
    time = uneven_time(8 / F0)
    wave = 0.7 * np.cos(2 * math.pi * F0 * time + math.radians(30)) + 0.2 * np.cos(4 * math.pi * F0 * time) + 0.05
    amplitude, phase = measure.fundamental(time, wave, F0, 2 / F0, 4)
    assert amplitude == pytest.approx(0.7, rel=2e-3)
    assert phase == pytest.approx(30, abs=0.3)


def test_fundamental_sign_of_a_delay():
    time = uneven_time(8 / F0)
    late = np.cos(2 * math.pi * F0 * (time - 0.1 / F0))
    _, phase = measure.fundamental(time, late, F0, 1 / F0, 4)
    assert phase == pytest.approx(-36, abs=0.3)


def test_window_outside_the_run_fails():
    time = uneven_time(4 / F0)
    with pytest.raises(measure.MeasureError):
        measure.fundamental(time, np.sin(time), F0, 1 / F0, 4)
    with pytest.raises(measure.MeasureError):
        measure.mean(time, time, 2 / F0, 1 / F0)


def test_mean_of_a_ramp_and_a_step():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    assert measure.mean(time, time, 0.0, 2.0) == pytest.approx(1.0)
    step = np.array([0.0, 0.0, 2.0, 2.0])
    assert measure.mean(time, step, 2.0, 3.0) == pytest.approx(2.0)


def test_power_of_one_volt_into_fifty_ohm():
    assert measure.power_dbm(1.0) == pytest.approx(10.0)
    assert measure.power_dbm(2.0) - measure.power_dbm(1.0) == pytest.approx(6.0206, abs=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.power_dbm(0.0)


def test_phase_difference_wraps_and_keeps_sign():
    assert measure.phase_difference(10, 30) == pytest.approx(-20)
    assert measure.phase_difference(30, 10) == pytest.approx(20)
    assert measure.phase_difference(170, -170) == pytest.approx(-20)
    assert measure.phase_difference(-170, 170) == pytest.approx(20)


def test_rising_steps_in_both_orders():
    assert measure.rising_steps([0.1, 0.2, 0.2, 0.3, 0.25]) == 2
    assert measure.rising_steps([0.25, 0.3, 0.2, 0.2, 0.1]) == 1
    with pytest.raises(measure.MeasureError):
        measure.rising_steps([0.1, float("nan"), 0.3])
    with pytest.raises(measure.MeasureError):
        measure.rising_steps([0.1])


def test_spread_across_the_wrap():
    assert measure.spread_deg([179.0, -179.0]) == pytest.approx(2.0)
    assert measure.spread_deg([-179.0, 179.0]) == pytest.approx(2.0)
    assert measure.spread_deg([10.0, 20.0, 15.0]) == pytest.approx(10.0)
    assert measure.spread_deg([15.0, 10.0, 20.0]) == pytest.approx(10.0)
    with pytest.raises(measure.MeasureError):
        measure.spread_deg([])


def test_backoff_code_picks_the_nearest_power():
    powers = {63: 14.0, 30: 8.3, 31: 7.9, 32: 8.6}
    assert measure.backoff_code(powers, 63) == 31
    powers = {63: 14.0, 30: 7.9, 31: 8.3, 32: 8.6}
    assert measure.backoff_code(powers, 63) == 30
    with pytest.raises(measure.MeasureError):
        measure.backoff_code({63: 14.0}, 63)


def test_largest_difference_finds_the_worst_pair_in_either_order():
    time = np.linspace(0, 1, 11)
    calm = (np.full(11, 1.0), np.zeros(11))
    spike = np.zeros(11)
    spike[7] = 3.5
    worst = (spike, np.zeros(11))
    assert measure.largest_difference(time, [calm, worst]) == pytest.approx(3.5)
    assert measure.largest_difference(time, [worst, calm]) == pytest.approx(3.5)
    assert measure.largest_difference(time, [(np.zeros(11), spike)]) == pytest.approx(3.5)
    assert measure.largest_difference(time, [worst], 0.0, 0.5) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.largest_difference(time, [])


def carrier_waves(buffer_ps, driver_ps, network_ps, vdd=1.2):
    period = 1 / F0
    time = np.linspace(0, 12 * period, 12 * 2000 + 1)
    square = lambda delay: vdd * ((time >= delay) & (np.mod((time - delay) * F0, 1.0) < 0.5))
    start = 10e-12
    buffered = start + buffer_ps * 1e-12
    gate = buffered + driver_ps * 1e-12
    lag = 2 * math.pi * F0 * (gate + network_ps * 1e-12)
    output = -np.cos(2 * math.pi * F0 * time - math.pi / 2 - lag)
    return time, square(start), square(buffered), square(gate), output


@pytest.mark.parametrize("network_ps", [-40, 60])
def test_carrier_delay_with_a_small_lead_or_lag_of_the_drains(network_ps):
    time, carrier, buffered, gate, output = carrier_waves(150, 90, network_ps)
    delay = measure.carrier_delay(time, carrier, buffered, gate, output, F0, 0.6, 6 / F0, 10 / F0)
    assert delay == pytest.approx((150 + 90 + network_ps) * 1e-12, abs=2e-12)


def test_carrier_delay_ignores_a_first_edge_that_the_buffer_let_pass():
    time, carrier, buffered, gate, output = carrier_waves(150, 70, 20)
    late = time < 1 / F0 + 160e-12
    buffered = np.where(late, 0.0, buffered)
    delay = measure.carrier_delay(time, carrier, buffered, gate, output, F0, 0.6, 6 / F0, 10 / F0)
    assert delay == pytest.approx(240e-12, abs=2e-12)


def test_carrier_delay_needs_edges_in_the_window():
    time, carrier, buffered, gate, output = carrier_waves(150, 90, 20)
    with pytest.raises(measure.MeasureError):
        measure.carrier_delay(time, carrier * 0, buffered, gate, output, F0, 0.6, 6 / F0, 10 / F0)
    with pytest.raises(measure.MeasureError):
        measure.carrier_delay(time, carrier, buffered, gate * 0, output, F0, 0.6, 6 / F0, 10 / F0)


def test_post_main_fails_on_a_missing_raw_file(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr("sys.argv", ["power_post", str(tmp_path / "power.raw")])
    assert measure.post_main("power", "", lambda vectors: {"pdc_total_mw": 1.0}) == 1
    assert "power_post" in capsys.readouterr().err


def test_post_main_fails_when_the_decoder_did_not_load(monkeypatch, tmp_path):
    (tmp_path / "run.log").write_text("Unable to open ./cosim1: no such file\n")
    monkeypatch.setattr("sys.argv", ["full_post", str(tmp_path / "full.raw")])
    assert measure.post_main("full", "", lambda vectors: {}, needs_decoder=True) == 1


def test_post_main_prints_each_figure_of_a_good_raw_file(monkeypatch, tmp_path, capsys):
    (tmp_path / "power.raw").write_text("Title: t\nDate: d\nPlotname: Transient Analysis\nFlags: real\n"
                                        "No. Variables: 2\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\n"
                                        "\t1\tv(a)\tvoltage\nValues:\n 0\t0.0\n\t1.0\n 1\t1e-9\n\t3.0\n")
    monkeypatch.setattr("sys.argv", ["power_post", str(tmp_path / "power.raw")])
    status = measure.post_main("power", "", lambda vectors: {"peak_v": float(max(vectors["v(a)"]))})
    assert status == 0
    assert capsys.readouterr().out == "peak_v = 3\n"


@pytest.mark.parametrize("late", ["first", "second"])
def test_check_settled_times_the_latest_step_of_either_enable(late):
    time = np.linspace(0, 40e-9, 4001)
    early = np.where(time > 5e-9, 1.2, 0.0)
    later = np.where(time > 12e-9, 1.2, 0.0)
    enables = {"first": later if late == "first" else early, "second": later if late == "second" else early}
    assert measure.check_settled(time, enables, 0.6, 30e-9) == pytest.approx(18e-9, abs=2e-11)
    with pytest.raises(measure.MeasureError, match="under 16 ns"):
        measure.check_settled(time, enables, 0.6, 26e-9)


def test_check_settled_fails_without_a_step():
    time = np.linspace(0, 40e-9, 4001)
    with pytest.raises(measure.MeasureError, match="did the decoder run"):
        measure.check_settled(time, {"en": np.full_like(time, 1.2)}, 0.6, 30e-9)
