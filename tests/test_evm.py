import math

import numpy as np
import pytest

from polar_pa import evm

CLOCK = 1 / evm.CLOCK_RATE
SPACING = evm.SAMPLE_RATE / evm.FFT_SIZE

# Share of a clock-rate white error that lands on the 52 used subcarriers, against the signal there
WHITE_SHARE = 52 * SPACING / evm.CLOCK_RATE


def realistic_table(full=1.69, knee=25, cells=63):
    codes = np.arange(cells + 1.0)
    amplitude = full * codes / (codes + 5) * 68 / 63
    amplitude[:knee] = amplitude[knee] * codes[:knee] / knee
    return amplitude, np.zeros(cells + 1)


def linear_table(cells, full=1.0):
    return np.linspace(0.0, full, cells + 1), np.zeros(cells + 1)


def scaled(frame, full, backoff_db):
    power = np.mean(np.abs(frame.samples) ** 2)
    return frame.samples * math.sqrt(full**2 * 10 ** (-backoff_db / 10) / power)


def clock_samples(samples, skew_s=0.0):
    """The band-limited baseband at every amplitude sampling instant, by zero-padding its spectrum."""
    count = samples.size
    clocks = count * evm.FINE_PER_SAMPLE // evm.FINE_PER_CLOCK
    period = count / evm.SAMPLE_RATE
    start = 1.5 / evm.FINE_RATE - skew_s
    spectrum = np.fft.fft(samples)
    cycles = np.fft.fftfreq(count, 1 / count).astype(int)
    padded = np.zeros(clocks, complex)
    for cycle, value in zip(cycles, spectrum):
        if abs(cycle) == count // 2:
            value /= 2
            padded[(-cycle) % clocks] += value * np.exp(-2j * np.pi * cycle * start / period)
        padded[cycle % clocks] += value * np.exp(2j * np.pi * cycle * start / period)
    return np.fft.ifft(padded) * clocks / count


def inband_ratio(error, wanted, rate, offset=0.0):
    """Power of the error on the used band, less its part along the wanted signal, over the signal.

    Only errors inside the 64-sample bodies count, as in the receiver. That matters for sparse
    errors such as clipping, which a cyclic prefix can hide.
    """
    error = error - np.sum(np.conj(wanted) * error) / np.sum(np.abs(wanted) ** 2) * wanted
    position = (np.arange(error.size) / rate + offset) * evm.SAMPLE_RATE % evm.SYMBOL_SAMPLES
    error = np.where(position >= evm.PREFIX, error, 0)
    frequency = np.fft.fftfreq(error.size, 1 / rate)
    spectrum = np.fft.fft(error) / error.size
    band = np.abs(frequency) <= 26.5 * SPACING
    power = np.sum(np.abs(spectrum[band]) ** 2) * evm.SYMBOL_SAMPLES / evm.FFT_SIZE
    return power / np.mean(np.abs(wanted) ** 2) * 52 / 53


def db(ratio):
    return 10 * math.log10(ratio)


# Signal


def test_frame_fills_52_subcarriers_and_carries_the_data_on_48():
    frame = evm.ofdm_frame(40, seed=5)
    symbols = frame.samples.reshape(40, 80)
    assert np.allclose(symbols[:, :16], symbols[:, -16:])

    bins = np.fft.fft(symbols[:, 16:], axis=1) / 8
    power = np.mean(np.abs(bins) ** 2, axis=0)
    used = np.zeros(64, bool)
    used[evm.USED % 64] = True
    assert used.sum() == 52
    assert np.all(power[used] > 0.1)
    assert np.all(power[~used] < 1e-25)

    assert evm.DATA.size == 48
    assert np.allclose(bins[:, evm.DATA % 64], frame.data)
    levels = frame.data * math.sqrt(42)
    assert np.allclose(levels.real, np.round(levels.real)) and set(np.unique(levels.real.round())) <= set(range(-7, 8, 2))
    pilots = bins[:, evm.PILOTS % 64]
    assert np.allclose(np.abs(pilots), 1)
    assert np.allclose(pilots / pilots[:, :1], evm.PILOT_VALUES)


def tones(size, shift=0.0):
    time = np.arange(size) / size + shift
    return np.exp(6j * np.pi * time) + 0.5 * np.exp(-4j * np.pi * time)


@pytest.mark.parametrize("count, length", ((10, 30), (9, 31), (31, 9), (30, 10), (12, 12)))
def test_resample_keeps_tones_at_any_length(count, length):
    assert np.allclose(evm.resample(tones(count), length), tones(length))
    assert np.allclose(evm.resample(tones(count), length, advance=0.013), tones(length, 0.013))
    real = np.random.default_rng(1).standard_normal(count)
    if length > count:
        assert np.allclose(evm.resample(evm.resample(real, length), count), real)
        assert np.max(np.abs(evm.resample(real, length).imag)) < 1e-12


def test_nearest_code_ties_to_the_lower_code_in_any_order():
    table = np.array([0.0, 1.0, 1.0, 3.0, 2.0])
    wanted = np.array([0.5, 1.0, 1.4, 2.5, 2.9, 9.0, -1.0])
    assert list(evm.nearest_code(wanted, table)) == [0, 1, 1, 3, 3, 3, 0]


# Quantisation and clipping


def test_linear_table_without_clipping_against_white_quantisation():
    cells, backoff = 63, 14.0
    amplitude, phase = linear_table(cells)
    frame = evm.ofdm_frame(100, seed=3)
    held = np.abs(clock_samples(scaled(frame, amplitude[-1], backoff)))
    assert held.max() < amplitude[-1]

    step = amplitude[-1] / cells
    error = np.round(held / step) * step - held
    expected = db(np.mean(error**2) / np.mean(held**2) * WHITE_SHARE)
    figure = evm.evm_db(amplitude, phase, backoff, symbols=100, seed=3, clipping_reference=False)
    assert figure == pytest.approx(expected, abs=0.7)


def test_linear_table_with_clipping_against_the_same_samples():
    cells, backoff = 63, 7.0
    amplitude, phase = linear_table(cells)
    frame = evm.ofdm_frame(100, seed=4)
    wanted = clock_samples(scaled(frame, amplitude[-1], backoff))
    held = np.abs(wanted)
    assert np.mean(held > amplitude[-1]) > 1e-3

    step = amplitude[-1] / cells
    error = (np.minimum(np.round(held / step), cells) * step - held) * wanted / held
    expected = db(inband_ratio(error, wanted, evm.CLOCK_RATE, offset=1.5 / evm.FINE_RATE))
    figure = evm.evm_db(amplitude, phase, backoff, symbols=100, seed=4, clipping_reference=False)
    assert figure == pytest.approx(expected, abs=0.4)


def test_fine_table_floor_is_far_below_the_limit():
    figure = evm.evm_db(*linear_table(4096), 14.0, symbols=60, clipping_reference=False)
    assert figure < -60


# Known table errors


@pytest.mark.parametrize("error", (0.05, 0.1))
@pytest.mark.parametrize("kind", ("phase", "amplitude"))
def test_alternating_table_error(kind, error):
    amplitude, phase = linear_table(4096)
    sign = (-1.0) ** np.arange(amplitude.size)
    if kind == "phase":
        actual = dict(actual_amplitude=amplitude, actual_phase_deg=phase + math.degrees(error) * sign)
        expected = math.tan(error) ** 2
    else:
        actual = dict(actual_amplitude=amplitude * (1 + error * sign), actual_phase_deg=phase)
        expected = error**2
    figure = evm.evm_db(amplitude, phase, 14.0, symbols=60, clipping_reference=False, **actual)
    # The sign flips from one code to the next, so the error is white over the 305 MHz clock.
    assert figure == pytest.approx(db(expected * WHITE_SHARE), abs=0.5)


def test_lookup_removes_the_nominal_phase():
    amplitude, flat = realistic_table()
    curved = 20 * (amplitude / amplitude[-1]) ** 2 - 5
    options = dict(symbols=60, clipping_reference=False)
    assert evm.evm_db(amplitude, curved, **options) == pytest.approx(evm.evm_db(amplitude, flat, **options), abs=0.01)

    # A table phase that the device does not have is an error
    wrong = evm.evm_db(amplitude, curved, actual_amplitude=amplitude, actual_phase_deg=flat, **options)
    assert wrong > evm.evm_db(amplitude, flat, **options) + 10


# Skew


def test_skew_moves_the_amplitude_sampling_instant():
    amplitude, phase = linear_table(4096)
    backoff = 14.0
    frame = evm.ofdm_frame(4, seed=6)
    wanted = scaled(frame, amplitude[-1], backoff)
    period = wanted.size / evm.SAMPLE_RATE
    clocks = np.arange(0, 4 * 1220, 37)
    half = wanted.size // 2
    spectrum = np.fft.fft(wanted) / wanted.size
    spectrum[half] /= 2
    spectrum = np.append(spectrum, spectrum[half])
    cycles = np.append(np.fft.fftfreq(wanted.size, 1 / wanted.size), half)

    for skew in (0.3e-9, -0.3e-9, CLOCK / 4):
        output = evm.transmit(frame.samples, amplitude, phase, backoff, skew_s=skew)
        held = np.abs(output[clocks * evm.FINE_PER_CLOCK])
        for sign, close in ((1, True), (-1, False)):
            instants = clocks * CLOCK + 1.5 / evm.FINE_RATE - sign * skew
            expected = np.abs(np.exp(2j * np.pi * np.outer(instants, cycles) / period) @ spectrum)
            matched = np.max(np.abs(held - expected)) < 0.6 * amplitude[1]
            assert matched == close


def test_skew_against_the_slope_of_the_envelope():
    amplitude, phase = linear_table(4096)
    backoff = 14.0
    frame = evm.ofdm_frame(60, seed=1)
    wanted = evm.resample(scaled(frame, amplitude[-1], backoff), frame.samples.size * 16)
    rate = 16 * evm.SAMPLE_RATE
    slope = np.fft.ifft(np.fft.fft(wanted) * 2j * np.pi * np.fft.fftfreq(wanted.size, 1 / rate))
    envelope_slope = np.real(np.conj(wanted) * slope) / np.abs(wanted)
    bound = np.mean(envelope_slope**2) / np.mean(np.abs(wanted) ** 2)

    figures = []
    for skew in (0.5e-9, 1e-9):
        error = skew * envelope_slope * wanted / np.abs(wanted)
        expected = db(inband_ratio(error, wanted, rate))
        figure = evm.evm_db(amplitude, phase, backoff, skew_s=skew, symbols=60, clipping_reference=False)
        assert figure == pytest.approx(expected, abs=0.7)
        assert figure < db(skew**2 * bound)
        figures.append(figure)
    assert figures[1] - figures[0] == pytest.approx(6.02, abs=0.3)


def test_late_and_early_skew_cost_the_same():
    amplitude, phase = linear_table(4096)
    options = dict(symbols=60, clipping_reference=False)
    centred = evm.evm_db(amplitude, phase, 14.0, **options)
    late = evm.evm_db(amplitude, phase, 14.0, skew_s=0.5e-9, **options)
    early = evm.evm_db(amplitude, phase, 14.0, skew_s=-0.5e-9, **options)
    assert late > centred + 20
    assert late == pytest.approx(early, abs=0.5)


# Carrier-path noise


def test_phase_noise_against_its_share_of_the_channel():
    amplitude, phase = linear_table(4096)
    used = evm.USED

    # The noise is white over 64 bins, so data subcarrier m picks up every used one within 32 bins.
    reach = [np.sum(np.where(np.abs(m - used) < 32, 1.0, 0.0) + np.where(np.abs(m - used) == 32, 0.5, 0.0)) for m in evm.DATA]
    share = np.mean(reach) / 64
    figures = []
    for rms in (0.02, 0.04):
        figure = evm.evm_db(amplitude, phase, 14.0, phase_noise_rad=rms, symbols=60, clipping_reference=False)
        assert figure == pytest.approx(db(rms**2 * share), abs=0.6)
        figures.append(figure)
    assert figures[1] - figures[0] == pytest.approx(6.02, abs=0.5)


# Mismatch


def test_drawn_weights_follow_the_sample_covariance():
    rng = np.random.default_rng(11)
    amplitude_pct = 0.3 + rng.standard_normal(40)
    phase_deg = -0.2 + 0.5 * amplitude_pct + 0.6 * rng.standard_normal(40)
    weights = evm.draw_weights(amplitude_pct, phase_deg, 50000, seed=7)

    drawn = np.vstack((100 * (np.abs(weights) - 1), np.degrees(np.angle(weights))))
    wanted = np.cov(np.vstack((amplitude_pct, phase_deg)))
    assert np.allclose(np.cov(drawn), wanted, rtol=0.04, atol=0.02 * np.max(np.diag(wanted)))
    assert np.allclose(np.mean(drawn, axis=1), 0, atol=0.02)
    assert np.array_equal(weights, evm.draw_weights(amplitude_pct, phase_deg, 50000, seed=7))


def test_zero_mismatch_gives_the_same_evm_as_none():
    amplitude, phase = realistic_table()
    options = dict(symbols=60, clipping_reference=False)
    weights = evm.draw_weights(np.full(40, 0.4), np.full(40, -0.3), 63, seed=1)
    assert np.array_equal(weights, np.ones(63))
    assert evm.evm_db(amplitude, phase, weights=weights, **options) == evm.evm_db(amplitude, phase, **options)


def test_mismatch_against_the_running_mean_of_the_cells():
    cells, backoff = 63, 14.0
    amplitude, phase = linear_table(cells)
    rng = np.random.default_rng(2)
    weights = (1 + 0.1 * rng.standard_normal(cells)) * np.exp(0.1j * rng.standard_normal(cells))
    frame = evm.ofdm_frame(100, seed=8)
    wanted = clock_samples(scaled(frame, amplitude[-1], backoff))
    held = np.abs(wanted)

    codes = np.round(held * cells).astype(int)
    gain = np.array([1.0] + [np.mean(weights[:code]) for code in range(1, cells + 1)])
    error = (amplitude[codes] * gain[codes] - held) * wanted / held
    expected = db(inband_ratio(error, wanted, evm.CLOCK_RATE, offset=1.5 / evm.FINE_RATE))
    figure = evm.evm_db(amplitude, phase, backoff, weights=weights, symbols=100, seed=8, clipping_reference=False)
    clean = evm.evm_db(amplitude, phase, backoff, symbols=100, seed=8, clipping_reference=False)
    assert figure == pytest.approx(expected, abs=0.3)
    assert figure > clean + 3


def test_mismatch_draws_are_fixed():
    amplitude, phase = realistic_table()
    rng = np.random.default_rng(2)
    samples = (rng.standard_normal(40), 0.7 * rng.standard_normal(40))
    options = dict(draws=3, symbols=60, clipping_reference=False)
    first = evm.mismatch_evm_db(amplitude, phase, *samples, **options)
    assert first.shape == (3,) and np.ptp(first) > 0
    assert np.array_equal(first, evm.mismatch_evm_db(amplitude, phase, *samples, **options))
    single = evm.evm_db(
        amplitude, phase, weights=evm.draw_weights(*samples, 63, seed=2), symbols=60, clipping_reference=False
    )
    assert first[1] == single


# Seeds and the back-off curve


def test_figure_holds_still_between_frames():
    amplitude, phase = realistic_table()
    figures = [evm.evm_db(amplitude, phase, 8.0, seed=seed) for seed in (1, 2, 3, 4)]
    assert np.ptp(figures) < 0.2


def test_power_and_evm_against_backoff():
    amplitude, phase = realistic_table()
    backoffs = (6.0, 9.0, 12.0)
    figures, power = evm.evm_against_backoff(amplitude, phase, backoffs, symbols=60, clipping_reference=False)
    nominal = 10 * np.log10(amplitude[-1] ** 2 / 100 / 1e-3) - np.array(backoffs)
    assert np.allclose(power, nominal, atol=0.3)
    assert figures[0] > figures[1] + 5


# Input checks


GOOD_AMPLITUDE, GOOD_PHASE = linear_table(63)


@pytest.mark.parametrize(
    "table_amplitude, table_phase_deg",
    [
        (np.where(np.arange(64) == 30, np.nan, GOOD_AMPLITUDE), GOOD_PHASE),
        (GOOD_AMPLITUDE, np.where(np.arange(64) == 3, np.inf, GOOD_PHASE)),
        (GOOD_AMPLITUDE, GOOD_PHASE[:-1]),
        ([1.0], [0.0]),
        ([], []),
        (np.append(GOOD_AMPLITUDE[:-1], 0.0), GOOD_PHASE),
        (-GOOD_AMPLITUDE, GOOD_PHASE),
        (None, GOOD_PHASE),
        (["0.0", "volts"], [0.0, 0.0]),
        (GOOD_AMPLITUDE.reshape(8, 8), GOOD_PHASE.reshape(8, 8)),
    ],
)
def test_missing_or_garbled_table_fails(table_amplitude, table_phase_deg):
    with pytest.raises(ValueError):
        evm.evm_db(table_amplitude, table_phase_deg, symbols=2)


def test_bad_actual_table_or_weights_fail():
    with pytest.raises(ValueError):
        evm.evm_db(GOOD_AMPLITUDE, GOOD_PHASE, actual_amplitude=GOOD_AMPLITUDE, symbols=2)
    with pytest.raises(ValueError):
        evm.evm_db(GOOD_AMPLITUDE, GOOD_PHASE, weights=np.ones(62), symbols=2)
    with pytest.raises(ValueError):
        evm.draw_weights([1.0, np.nan], [0.0, 0.1], 63, seed=1)
