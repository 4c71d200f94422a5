import math

import numpy as np

# coefficients of the flat-top window (HFT70), so that a tone between two bins keeps its amplitude
FLAT_TOP = (1.0, -1.90796, 1.07349, -0.18199)


class MeasurementError(ValueError):
    pass


def _series(samples, name, least=16):
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise MeasurementError(f"{name} needs a vector of {least} or more samples")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{name} holds a non-finite sample")
    return values


def _rate(rate_hz):
    rate = float(rate_hz)
    if not (math.isfinite(rate) and rate > 0):
        raise MeasurementError(f"sample rate {rate_hz!r} is not positive")
    return rate


def tuning_slopes(codes, hz):
    """Slopes in Hz a code at the table's codes of the natural cubic spline through one band's row,
    the curve that the model's DCO follows."""
    codes = _series(codes, "table codes", least=2)
    hz = _series(hz, "table frequencies", least=2)
    if codes.size != hz.size or np.any(np.diff(codes) <= 0):
        raise MeasurementError("table codes must rise and match the frequencies")
    width = np.diff(codes)
    chord = np.diff(hz) / width
    last = codes.size - 1
    matrix = np.zeros((codes.size, codes.size))
    right = np.zeros(codes.size)
    matrix[0, :2] = (2.0, 1.0)
    right[0] = 3.0 * chord[0]
    matrix[last, last - 1:] = (1.0, 2.0)
    right[last] = 3.0 * chord[-1]
    for k in range(1, last):
        matrix[k, k - 1:k + 2] = (width[k], 2.0 * (width[k - 1] + width[k]), width[k - 1])
        right[k] = 3.0 * (width[k] * chord[k - 1] + width[k - 1] * chord[k])
    slopes = np.linalg.solve(matrix, right)
    if np.any(slopes <= 0):
        raise MeasurementError("a band's tuning curve does not rise with the code")
    return slopes


def tuning_at(codes, hz, slopes, code):
    """Frequency of the spline at code, straight on beyond the end codes."""
    codes, hz, slopes = (np.asarray(v, dtype=float) for v in (codes, hz, slopes))
    code = float(code)
    if code <= codes[0]:
        return float(hz[0] + (code - codes[0]) * slopes[0])
    if code >= codes[-1]:
        return float(hz[-1] + (code - codes[-1]) * slopes[-1])
    k = min(int(np.searchsorted(codes, code, side="right")) - 1, codes.size - 2)
    width = codes[k + 1] - codes[k]
    t = (code - codes[k]) / width
    return float((2 * t ** 3 - 3 * t ** 2 + 1) * hz[k] + (t ** 3 - 2 * t ** 2 + t) * width * slopes[k]
                 + (3 * t ** 2 - 2 * t ** 3) * hz[k + 1] + (t ** 3 - t ** 2) * width * slopes[k + 1])


def tuning_code(codes, hz, slopes, target_hz):
    """Code at which the spline meets target_hz, None outside the end codes. The rows rise, so the
    segment is found from the table and the code by bisection within it."""
    codes, hz = np.asarray(codes, dtype=float), np.asarray(hz, dtype=float)
    if not hz[0] <= target_hz <= hz[-1]:
        return None
    k = int(np.searchsorted(hz, target_hz))
    if hz[k] == target_hz:
        return float(codes[k])
    low, high = float(codes[k - 1]), float(codes[k])
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tuning_at(codes, hz, slopes, middle) < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def detrended(samples):
    """Samples less their straight-line fit, which takes out a constant frequency offset."""
    index = np.arange(samples.size, dtype=float)
    slope, offset = np.polyfit(index, samples, 1)
    return samples - (slope * index + offset)


def phase_psd(samples_s, rate_hz):
    """One-sided PSD in s^2/Hz of a phase record in seconds, Hann window, trend removed."""
    samples = detrended(_series(samples_s, "phase record"))
    rate = _rate(rate_hz)
    window = np.hanning(samples.size)
    spectrum = np.fft.rfft(samples * window)
    psd = 2.0 * np.abs(spectrum) ** 2 / (rate * np.sum(window ** 2))
    psd[0] /= 2.0
    if samples.size % 2 == 0:
        psd[-1] /= 2.0
    return np.fft.rfftfreq(samples.size, 1.0 / rate), psd


def integrated_rms(freq, psd, low_hz, high_hz):
    """Root of the PSD's integral from low_hz to high_hz."""
    freq = _series(freq, "frequency grid", least=2)
    psd = _series(psd, "PSD", least=2)
    if freq.size != psd.size or np.any(np.diff(freq) <= 0) or np.any(psd < 0):
        raise MeasurementError("frequency grid and PSD do not match")
    if not 0 < low_hz < high_hz:
        raise MeasurementError("integration limits out of order")
    bin_hz = freq[1] - freq[0]
    if low_hz < 2 * bin_hz or high_hz > freq[-1] + 0.5 * bin_hz:
        raise MeasurementError(f"record resolves {2 * bin_hz:.3g} to {freq[-1]:.3g} Hz, "
                               f"not {low_hz:.3g} to {high_hz:.3g} Hz")
    inside = (freq >= low_hz) & (freq <= high_hz)
    return math.sqrt(float(np.sum(psd[inside])) * bin_hz)


def jitter_rms(samples_s, rate_hz, low_hz=10e3, high_hz=50e6):
    freq, psd = phase_psd(samples_s, rate_hz)
    return integrated_rms(freq, psd, low_hz, high_hz)


def tones(samples_s, rate_hz, carrier_hz):
    """Frequency and level in dBc of each bin of a flat-top spectrum of the phase record.

    A phase tone of peak A radians puts A/2 into each sideband of the carrier.
    """
    samples = detrended(_series(samples_s, "phase record"))
    rate = _rate(rate_hz)
    carrier = _rate(carrier_hz)
    index = np.arange(samples.size) * 2.0 * np.pi / samples.size
    window = sum(a * np.cos(k * index) for k, a in enumerate(FLAT_TOP))
    radians = 2.0 * np.pi * carrier * samples
    amplitude = 2.0 * np.abs(np.fft.rfft(radians * window)) / np.sum(window)
    with np.errstate(divide="ignore"):
        level = 20.0 * np.log10(amplitude / 2.0)
    return np.fft.rfftfreq(samples.size, 1.0 / rate), level


def worst_spur(samples_s, rate_hz, carrier_hz, low_hz=20e3, high_hz=50e6):
    """Largest tone between low_hz and high_hz: (frequency, dBc)."""
    freq, level = tones(samples_s, rate_hz, carrier_hz)
    bin_hz = freq[1] - freq[0]
    # the flat-top main lobe is about four bins wide on either side
    if low_hz < 5 * bin_hz or high_hz > freq[-1]:
        raise MeasurementError(f"record cannot resolve tones from {low_hz:.3g} to {high_hz:.3g} Hz")
    inside = np.nonzero((freq >= low_hz) & (freq <= high_hz))[0]
    best = inside[np.argmax(level[inside])]
    return float(freq[best]), float(level[best])


def worst_case(values):
    """Name and value of the largest of a mapping of figures."""
    if not values:
        raise MeasurementError("no figures to pick from")
    for name, value in values.items():
        if value is None or not math.isfinite(float(value)):
            raise MeasurementError(f"figure {name} is missing or not finite")
    name = max(values, key=lambda key: float(values[key]))
    return name, float(values[name])


def step_transfer(response, rate_hz, freq_hz):
    """Closed-loop transfer at freq_hz from a step response sampled once a reference cycle.

    response[n] is the output phase over the input step, with response[0] taken just
    after the step. The record must have settled at its end.
    """
    response = _series(response, "step response")
    rate = _rate(rate_hz)
    if abs(response[-1] - 1.0) > 0.05 or np.std(response[-response.size // 8:]) > 0.05:
        raise MeasurementError("step response has not settled to the step")
    impulse = np.diff(np.concatenate(([0.0], response)))
    freq = np.asarray(freq_hz, dtype=float)
    phases = np.exp(-2j * np.pi * np.outer(freq, np.arange(response.size)) / rate)
    return phases @ impulse


def bandwidth_peaking(freq_hz, transfer):
    """-3 dB frequency and peaking in dB of a closed-loop transfer on a rising grid."""
    freq = _series(freq_hz, "frequency grid", least=8)
    magnitude = np.abs(np.asarray(transfer))
    if magnitude.shape != freq.shape or np.any(np.diff(freq) <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasurementError("transfer does not match its frequency grid")
    if magnitude[0] < 0.9 or magnitude[0] > 1.1:
        raise MeasurementError(f"transfer starts at {magnitude[0]:.3g}, not near 1")
    below = np.nonzero(magnitude < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0:
        raise MeasurementError("transfer never falls 3 dB within the grid")
    k = below[0]
    # log-linear interpolation of the crossing
    low, high = 20 * np.log10(magnitude[k - 1]), 20 * np.log10(magnitude[k])
    target = -10 * math.log10(2.0)
    share = (low - target) / (low - high)
    bandwidth = math.exp(math.log(freq[k - 1]) + share * (math.log(freq[k]) - math.log(freq[k - 1])))
    peaking = max(0.0, 20 * math.log10(float(np.max(magnitude[:k + 1]))))
    return bandwidth, peaking


def settled_after(errors, threshold, hold):
    """Index of the first sample after which |errors| stays within threshold for the rest of
    the record, which must hold at least hold samples; None when it never settles."""
    errors = _series(errors, "error record", least=1)
    if not threshold > 0 or hold < 1:
        raise MeasurementError("threshold and hold must be positive")
    outside = np.nonzero(np.abs(errors) > threshold)[0]
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    return first if errors.size - first >= hold else None
