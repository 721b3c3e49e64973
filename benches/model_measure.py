import math

import numpy as np

HALF_POWER_DB = -10 * math.log10(2)


class MeasureError(ValueError):
    pass


def _samples(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape:
        raise MeasureError("times and values must be equal-length lists")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError("a sample is missing or not finite")
    return time, values


def sine_fit(time, values, frequency):
    """Complex amplitude A of values = Re(A exp(j 2 pi f t)) + offset, by least squares.

    The samples must span whole periods, at least one, to within one sample, with four or more
    samples in each."""
    time, values = _samples(time, values)
    if not frequency > 0:
        raise MeasureError("the frequency must be positive")
    if time.size < 3:
        raise MeasureError("a sine fit needs at least three samples")
    step = float(np.median(np.diff(time)))
    periods = (time[-1] - time[0] + step) * frequency
    if periods < 1 - 1e-6 or abs(periods - round(periods)) > 1.01 * step * frequency + 1e-9:
        raise MeasureError(f"the samples span {periods:.3f} periods, not a whole number")
    if step * frequency > 0.25:
        raise MeasureError("fewer than four samples a period")
    angle = 2 * math.pi * frequency * time
    basis = np.column_stack((np.cos(angle), -np.sin(angle), np.ones_like(time)))
    (real, imag, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(real, imag)


def transfer(runs):
    """Frequencies and complex H = DCO phase over reference phase, sorted by frequency.

    runs are (frequency, time, reference, dco) with the phases in any one unit."""
    points = []
    for frequency, time, reference, dco in runs:
        stimulus = sine_fit(time, reference, frequency)
        if abs(stimulus) == 0:
            raise MeasureError(f"no reference modulation at {frequency:g} Hz")
        points.append((frequency, sine_fit(time, dco, frequency) / stimulus))
    if len(points) < 2:
        raise MeasureError("a transfer needs at least two frequencies")
    points.sort()
    frequencies = np.array([f for f, _ in points])
    if np.any(np.diff(frequencies) <= 0):
        raise MeasureError("a frequency is given twice")
    return frequencies, np.array([h for _, h in points])


def normalised_db(frequencies, response):
    """|H| in dB against the lowest frequency, with the frequencies in rising order."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitude = np.abs(np.asarray(response, dtype=complex))
    if frequencies.shape != magnitude.shape or frequencies.size < 2:
        raise MeasureError("frequencies and responses must pair up, two or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(magnitude))) or np.any(frequencies <= 0):
        raise MeasureError("a frequency or response is missing")
    order = np.argsort(frequencies)
    frequencies, magnitude = frequencies[order], magnitude[order]
    if magnitude[0] == 0 or np.any(magnitude == 0):
        raise MeasureError("a response of zero has no level in dB")
    return frequencies, 20 * np.log10(magnitude / magnitude[0])


def bandwidth(frequencies, response):
    """First -3 dB crossing going up in frequency, interpolated on log frequency."""
    frequencies, level = normalised_db(frequencies, response)
    below = np.nonzero(level < HALF_POWER_DB)[0]
    if below.size == 0:
        raise MeasureError(f"no -3 dB crossing up to {frequencies[-1]:g} Hz")
    k = below[0]
    share = (level[k - 1] - HALF_POWER_DB) / (level[k - 1] - level[k])
    low, high = math.log10(frequencies[k - 1]), math.log10(frequencies[k])
    return 10 ** (low + share * (high - low))


def peaking(frequencies, response):
    """Largest |H| in dB over the measured frequencies, against the lowest one."""
    _, level = normalised_db(frequencies, response)
    return float(np.max(level))
