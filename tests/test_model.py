import math

import pytest

from polar_pa import model

CORNER = model.Blocks(vdd=1.2, on_resistance=100.0, current_limit=2e-3, load=100.0, load_phase=0.0, efficiency=0.7)


def test_k0_from_resistances():
    assert model.k0(CORNER) == pytest.approx(math.pi**2 / 2)


def test_switch_law_approaches_pi_vdd():
    assert model.switch_amplitude(1e9, CORNER) == pytest.approx(math.pi * 1.2, rel=1e-6)
    # half of pi VDD where N equals k0
    assert model.switch_amplitude(model.k0(CORNER), CORNER) == pytest.approx(math.pi * 1.2 / 2)


def test_current_limit_is_linear_in_code():
    # 2 / pi * N * I_lim * R_p: 0.1273 V a code
    assert model.limited_amplitude(10, CORNER) == pytest.approx(2 / math.pi * 10 * 2e-3 * 100.0)
    assert model.limited_amplitude(20, CORNER) == pytest.approx(2 * model.limited_amplitude(10, CORNER))


def test_drain_amplitude_joins_the_two_laws():
    knee = model.knee(CORNER)
    assert 10 < knee < 40
    assert model.switch_amplitude(knee, CORNER) == pytest.approx(model.limited_amplitude(knee, CORNER))
    # 3 dB under both at the knee, near the smaller law far from it
    assert model.drain_amplitude(knee, CORNER) == pytest.approx(model.switch_amplitude(knee, CORNER) / math.sqrt(2))
    assert model.drain_amplitude(1, CORNER) == pytest.approx(model.limited_amplitude(1, CORNER), rel=0.025)
    far = model.Blocks(**{**vars(CORNER), "current_limit": 1.0})
    assert model.drain_amplitude(63, far) == pytest.approx(model.switch_amplitude(63, far), rel=1e-4)


def test_output_power_known_value():
    # code 63 with a current limit far away: V_p = 3.7699 * 63 / 67.935 = 3.4961 V,
    # P = 0.7 * 3.4961^2 / 200 = 42.78 mW
    far = model.Blocks(**{**vars(CORNER), "current_limit": 1.0})
    assert model.output_dbm(63, far) == pytest.approx(16.312, abs=0.002)
    # a load angle of 60 deg halves the power
    turned = model.Blocks(**{**vars(far), "load_phase": 60.0})
    assert model.output_dbm(63, turned) == pytest.approx(16.312 - 3.0103, abs=0.002)
    assert model.output_dbm(63, model.Blocks(**{**vars(far), "load_phase": -60.0})) == pytest.approx(
        model.output_dbm(63, turned))


def test_largest_error_keeps_its_sign_in_either_order():
    measured = {4: 0.0, 8: 5.0}
    assert model.largest_error_db({4: 0.3, 8: 4.0}, measured) == pytest.approx(-1.0)
    assert model.largest_error_db({4: -1.0, 8: 5.3}, measured) == pytest.approx(-1.0)
    assert model.largest_error_db({4: 1.0, 8: 4.7}, measured) == pytest.approx(1.0)


def test_code_zero_has_no_output():
    with pytest.raises(ValueError):
        model.output_dbm(0, CORNER)


def test_missing_code_fails():
    with pytest.raises(ValueError):
        model.largest_error_db({4: 0.0}, {4: 0.0, 8: 1.0})


@pytest.mark.parametrize("field, value", [("on_resistance", 0.0), ("load", float("nan")), ("efficiency", 1.5),
                                          ("current_limit", -1e-3), ("load_phase", 95.0)])
def test_garbled_parameters_fail(field, value):
    broken = model.Blocks(**{**vars(CORNER), field: value})
    with pytest.raises(ValueError):
        model.output_dbm(63, broken)
