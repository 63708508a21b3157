"""20 MHz 64-QAM EVM of the polar RF-DAC, driven by the code table that one corner measured.

ngspice has no periodic noise analysis and its devices are silent in transient, so the carrier-path
noise used here is an estimate taken from a .noise run and applied as a seeded random phase. It is
not a simulated jitter.
"""

import functools
from typing import NamedTuple

import numpy as np

SAMPLE_RATE = 20e6
FFT_SIZE = 64
PREFIX = 16
SYMBOL_SAMPLES = FFT_SIZE + PREFIX
CLOCK_RATE = 2.44e9 / 8
FINE_PER_CLOCK = 4
FINE_PER_SAMPLE = 61
FINE_RATE = CLOCK_RATE * FINE_PER_CLOCK
SYMBOLS = 300
LOAD_OHM = 50.0

# Clipping of the rare OFDM peaks above full code makes the EVM of a single frame wander. Over eight
# frames of 300 symbols at 8 dB back-off it spread 2.3 dB peak to peak. We subtract the error of an
# ideal clipper on the same frame and add back its mean over long frames, which keeps the expected
# EVM and brought that spread down to 0.06 dB.
CLIPPER_OVERSAMPLING = 4
REFERENCE_SYMBOLS = 2000
REFERENCE_SEEDS = tuple(range(1001, 1009))

PILOTS = np.array([-21, -7, 7, 21])
PILOT_VALUES = np.array([1.0, 1.0, 1.0, -1.0])
USED = np.array([k for k in range(-26, 27) if k != 0])
DATA = np.array([k for k in USED if k not in PILOTS])
QAM_LEVELS = np.arange(-7.0, 8.0, 2.0)


class Frame(NamedTuple):
    samples: np.ndarray
    data: np.ndarray


def ofdm_frame(symbols=SYMBOLS, seed=1):
    """A periodic frame of 802.11a/g OFDM symbols at 20 MS/s.

    Returns Frame(samples, data): samples is the complex baseband with its cyclic prefixes
    (symbols * 80 samples, unit mean power on every used subcarrier), data the 64-QAM points on
    the 48 data subcarriers (symbols x 48, in the order of DATA, unit mean power).
    """
    if symbols < 1:
        raise ValueError("an OFDM frame needs at least one symbol")
    rng = np.random.default_rng(seed)
    shape = (symbols, DATA.size)
    data = (rng.choice(QAM_LEVELS, shape) + 1j * rng.choice(QAM_LEVELS, shape)) / np.sqrt(42.0)
    polarity = rng.choice((-1.0, 1.0), symbols)

    bins = np.zeros((symbols, FFT_SIZE), complex)
    bins[:, DATA % FFT_SIZE] = data
    bins[:, PILOTS % FFT_SIZE] = polarity[:, None] * PILOT_VALUES
    body = np.fft.ifft(bins, axis=1) * np.sqrt(FFT_SIZE)
    samples = np.concatenate((body[:, -PREFIX:], body), axis=1).ravel()
    return Frame(samples, data)


def resample(samples, length, advance=0.0):
    """Band-limited resampling of a periodic sequence to length samples a period, by FFT.

    advance moves the result earlier by that fraction of the period, so that output sample k is
    the signal at (k / length + advance) periods.
    """
    samples = np.asarray(samples)
    count = samples.size
    spectrum = np.fft.fft(samples)
    kept = min(count, length)
    half = kept // 2
    positive = (kept + 1) // 2
    negative = (kept - 1) // 2
    out = np.zeros(length, complex)
    out[:positive] = spectrum[:positive]
    out[length - negative:] = spectrum[count - negative:]

    # An even band has a bin at its edge, which is split on the way up and folded on the way down
    if kept % 2 == 0:
        if length > count:
            out[half] = out[length - half] = spectrum[half] / 2
        elif length < count:
            out[half] = spectrum[half] + spectrum[count - half]
        else:
            out[half] = spectrum[half]

    if advance:
        out *= np.exp(2j * np.pi * np.fft.fftfreq(length, 1 / length) * advance)
    return np.fft.ifft(out) * (length / count)


def check_table(amplitude, phase_deg, name="table"):
    """The table as arrays of volts and radians per code, after checking it. Raises ValueError."""
    try:
        amplitude = np.asarray(amplitude, dtype=float)
        phase_deg = np.asarray(phase_deg, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if amplitude.ndim != 1 or phase_deg.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional")
    if amplitude.size != phase_deg.size:
        raise ValueError(f"{name} has {amplitude.size} amplitudes but {phase_deg.size} phases")
    if amplitude.size < 2:
        raise ValueError(f"{name} needs codes 0 and at least 1")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(phase_deg))):
        raise ValueError(f"{name} holds NaN or infinite entries")
    if amplitude[-1] <= 0:
        raise ValueError(f"{name} has a full-code amplitude of {amplitude[-1]} V")
    return amplitude, np.radians(phase_deg)


def cell_gain(weights, cells):
    """Complex gain of codes 0..cells for per-cell weights w_1..w_N: (w_1 + ... + w_k) / k."""
    weights = np.asarray(weights, dtype=complex)
    if weights.shape != (cells,):
        raise ValueError(f"expected {cells} cell weights, got shape {weights.shape}")
    if not np.all(np.isfinite(weights)):
        raise ValueError("cell weights hold NaN or infinite entries")
    return np.concatenate(([1.0], np.cumsum(weights) / np.arange(1, cells + 1)))


def nearest_code(amplitude, table_amplitude):
    """The code whose table amplitude is nearest to each amplitude, ties to the lower code.

    The table need not be monotonic.
    """
    table_amplitude = np.asarray(table_amplitude, dtype=float)
    order = np.argsort(table_amplitude, kind="stable")
    values = table_amplitude[order]
    last = values.size - 1

    # Stable sorting puts the lowest code first among equal values.
    above = np.searchsorted(values, amplitude, side="left")
    below = np.searchsorted(values, values[np.maximum(above - 1, 0)], side="left")
    above = np.minimum(above, last)
    distance_above = np.abs(values[above] - amplitude)
    distance_below = np.abs(amplitude - values[below])
    code_above = order[above]
    code_below = order[below]
    take_above = (distance_above < distance_below) | (
        (distance_above == distance_below) & (code_above < code_below)
    )
    return np.where(take_above, code_above, code_below)


def amplitude_instants(clocks, skew_s=0.0):
    """Times (s, from the start of the frame) at which the amplitude of each clock is sampled.

    Fine sample n sits at n / FINE_RATE and stands for the quarter clock around it, so clock k
    covers fine samples 4k..4k+3 and is centred on 4k + 1.5. A positive skew makes the amplitude
    late against the phase, which means it is taken earlier.
    """
    return (np.arange(clocks) * FINE_PER_CLOCK + (FINE_PER_CLOCK - 1) / 2) / FINE_RATE - skew_s


def transmit(
    baseband,
    table_amplitude,
    table_phase_deg,
    backoff_db=8.0,
    *,
    actual_amplitude=None,
    actual_phase_deg=None,
    weights=None,
    skew_s=0.0,
    phase_noise_rad=0.0,
    noise_seed=2,
):
    """Output of the RF-DAC in volts (complex envelope at rf_out, FINE_RATE) for a periodic baseband.

    baseband is at 20 MS/s. It is scaled so that mean |wanted|^2 sits backoff_db below
    table_amplitude[N]^2. Every clock holds the code nearest to the wanted amplitude at its sampling
    instant, and the output is actual[code] * exp(j(phase(t) - table_phase[code])). actual is the
    table unless actual_amplitude and actual_phase_deg are both given, and weights (N complex
    cell weights) multiply it by cell_gain. phase_noise_rad is the rms of a random phase that is
    white over the 20 MHz channel, drawn with numpy.random.default_rng(noise_seed).
    """
    amplitude, phase = check_table(table_amplitude, table_phase_deg)
    cells = amplitude.size - 1
    if actual_amplitude is None and actual_phase_deg is None:
        actual = amplitude * np.exp(1j * phase)
    elif actual_amplitude is None or actual_phase_deg is None:
        raise ValueError("give both actual_amplitude and actual_phase_deg, or neither")
    else:
        actual_amplitude, actual_phase = check_table(actual_amplitude, actual_phase_deg, "actual table")
        if actual_amplitude.size != amplitude.size:
            raise ValueError("the actual table and the lookup table differ in length")
        actual = actual_amplitude * np.exp(1j * actual_phase)
    if weights is not None:
        actual = actual * cell_gain(weights, cells)
    for name, value in (("backoff_db", backoff_db), ("skew_s", skew_s), ("phase_noise_rad", phase_noise_rad)):
        if not np.isfinite(value):
            raise ValueError(f"{name} must be finite")
    if phase_noise_rad < 0:
        raise ValueError("phase_noise_rad must not be negative")

    # Wanted signal on the fine grid
    baseband = np.asarray(baseband, dtype=complex)
    if baseband.size % SYMBOL_SAMPLES:
        raise ValueError("the baseband must hold whole OFDM symbols")
    mean_power = np.mean(np.abs(baseband) ** 2)
    wanted = baseband * np.sqrt(amplitude[-1] ** 2 * 10 ** (-backoff_db / 10) / mean_power)
    fine = resample(wanted, baseband.size * FINE_PER_SAMPLE)

    # Amplitude at the sampling instants
    clocks = fine.size // FINE_PER_CLOCK
    period = baseband.size / SAMPLE_RATE
    sampled = resample(wanted, clocks, amplitude_instants(1, skew_s)[0] / period)
    codes = nearest_code(np.abs(sampled), amplitude)

    # Held amplitude on the continuous phase
    magnitude = np.abs(fine)
    carrier = np.divide(fine, magnitude, out=np.ones(fine.size, complex), where=magnitude > 0)
    step = actual * np.exp(-1j * phase)
    output = np.repeat(step[codes], FINE_PER_CLOCK) * carrier

    if phase_noise_rad > 0:
        white = np.random.default_rng(noise_seed).standard_normal(baseband.size) * phase_noise_rad
        output = output * np.exp(1j * resample(white, fine.size).real)
    return output


def demodulate(samples):
    """Data subcarriers (symbols x 48, in the order of DATA) of a 20 MS/s frame."""
    symbols = np.asarray(samples).reshape(-1, SYMBOL_SAMPLES)[:, PREFIX:]
    bins = np.fft.fft(symbols, axis=1) / np.sqrt(FFT_SIZE)
    return bins[:, DATA % FFT_SIZE]


def receive(output):
    """Data subcarriers of an output at FINE_RATE, band-limited and decimated to 20 MS/s first."""
    output = np.asarray(output, dtype=complex)
    if output.size % (SYMBOL_SAMPLES * FINE_PER_SAMPLE):
        raise ValueError("the output must hold whole OFDM symbols at the fine rate")
    return demodulate(resample(output, output.size // FINE_PER_SAMPLE))


def error_ratio(received, data):
    """sum |g Y - X|^2 / sum |X|^2, with g the least-squares complex gain over every subcarrier."""
    received = np.asarray(received).ravel()
    data = np.asarray(data).ravel()
    gain = np.sum(np.conj(received) * data) / np.sum(np.abs(received) ** 2)
    return np.sum(np.abs(gain * received - data) ** 2) / np.sum(np.abs(data) ** 2)


def fit_evm_db(received, data):
    """EVM in dB after one least-squares complex gain over every data subcarrier."""
    return 10 * np.log10(error_ratio(received, data))


def power_dbm(output):
    """Average output power in dBm into LOAD_OHM, the output being peak volts at rf_out."""
    return 10 * np.log10(np.mean(np.abs(output) ** 2) / (2 * LOAD_OHM) / 1e-3)


def clipper_error(frame, backoff_db):
    """Error ratio of an ideal envelope clipper at full code, with no hold and no quantisation."""
    samples = frame.samples / np.sqrt(np.mean(np.abs(frame.samples) ** 2))
    fine = resample(samples, samples.size * CLIPPER_OVERSAMPLING)
    level = 10 ** (backoff_db / 20)
    clipped = fine * np.minimum(1.0, level / np.maximum(np.abs(fine), 1e-300))
    return error_ratio(demodulate(resample(clipped, samples.size)), frame.data)


@functools.lru_cache(maxsize=None)
def clipper_reference(backoff_db):
    """Mean error ratio of the ideal clipper over the frames of REFERENCE_SYMBOLS at REFERENCE_SEEDS."""
    return float(
        np.mean([clipper_error(ofdm_frame(REFERENCE_SYMBOLS, seed), backoff_db) for seed in REFERENCE_SEEDS])
    )


def _error_ratios(frame, table_amplitude, table_phase_deg, backoff_db, settings, clipping_reference=True):
    """Error ratio and output of each settings dictionary, all on one frame and one back-off."""
    check_table(table_amplitude, table_phase_deg)
    correction = 0.0
    if clipping_reference:
        correction = clipper_reference(float(backoff_db)) - clipper_error(frame, backoff_db)
    results = []
    for options in settings:
        output = transmit(frame.samples, table_amplitude, table_phase_deg, backoff_db, **options)
        results.append((error_ratio(receive(output), frame.data) + correction, output))
    return results


def evm_db(
    table_amplitude,
    table_phase_deg,
    backoff_db=8.0,
    *,
    symbols=SYMBOLS,
    seed=1,
    clipping_reference=True,
    **options,
):
    """EVM in dB of one case, on the frame ofdm_frame(symbols, seed).

    options are those of transmit (actual_amplitude, actual_phase_deg, weights, skew_s,
    phase_noise_rad, noise_seed). With clipping_reference, the error that an ideal clipper makes on
    this frame is swapped for its mean over long frames, so the figure estimates the mean over
    frames. Without it, the figure belongs to this frame alone.
    """
    frame = ofdm_frame(symbols, seed)
    ratio, _ = _error_ratios(frame, table_amplitude, table_phase_deg, backoff_db, [options], clipping_reference)[0]
    return 10 * np.log10(ratio)


def draw_weights(amplitude_pct, phase_deg, cells, seed):
    """Complex weights (1 + a_i) exp(j p_i) of cells unit cells, drawn with default_rng(seed).

    amplitude_pct and phase_deg are per-seed offsets of one cell from a mismatch run. The draw is
    Gaussian with their 2x2 covariance and zero mean, because the mean offset is common to every
    cell and only changes the gain.
    """
    amplitude = np.asarray(amplitude_pct, dtype=float).ravel() / 100
    phase = np.radians(np.asarray(phase_deg, dtype=float).ravel())
    if amplitude.size != phase.size or amplitude.size < 2:
        raise ValueError("need at least two mismatch samples of amplitude and phase, of equal count")
    if not (np.all(np.isfinite(amplitude)) and np.all(np.isfinite(phase))):
        raise ValueError("mismatch samples hold NaN or infinite entries")
    if cells < 1:
        raise ValueError("need at least one cell")

    values, vectors = np.linalg.eigh(np.cov(np.vstack((amplitude, phase))))
    root = vectors * np.sqrt(np.clip(values, 0, None))
    offsets = root @ np.random.default_rng(seed).standard_normal((2, cells))
    return (1 + offsets[0]) * np.exp(1j * offsets[1])


def mismatch_evm_db(
    table_amplitude,
    table_phase_deg,
    amplitude_pct,
    phase_deg,
    backoff_db=8.0,
    *,
    draws=10,
    first_seed=1,
    symbols=SYMBOLS,
    seed=1,
    clipping_reference=True,
    **options,
):
    """EVM in dB of each of draws mismatch draws, seeded first_seed, first_seed + 1, and so on.

    Every draw sees the same frame. The other arguments are those of evm_db.
    """
    amplitude, _ = check_table(table_amplitude, table_phase_deg)
    cells = amplitude.size - 1
    settings = [
        dict(options, weights=draw_weights(amplitude_pct, phase_deg, cells, first_seed + draw)) for draw in range(draws)
    ]
    frame = ofdm_frame(symbols, seed)
    results = _error_ratios(frame, table_amplitude, table_phase_deg, backoff_db, settings, clipping_reference)
    return np.array([10 * np.log10(ratio) for ratio, _ in results])


def evm_against_backoff(
    table_amplitude,
    table_phase_deg,
    backoffs_db=(6, 7, 8, 9, 10, 11, 12),
    *,
    symbols=SYMBOLS,
    seed=1,
    clipping_reference=True,
    **options,
):
    """EVM (dB) and average output power (dBm into 50 ohm) at each back-off, for the datasheet curve.

    The other arguments are those of evm_db.
    """
    frame = ofdm_frame(symbols, seed)
    evm = []
    power = []
    for backoff in backoffs_db:
        ratio, output = _error_ratios(frame, table_amplitude, table_phase_deg, backoff, [options], clipping_reference)[0]
        evm.append(10 * np.log10(ratio))
        power.append(power_dbm(output))
    return np.array(evm), np.array(power)
