import math

import numpy as np

BAND = (10e3, 25e6)


def phase_error(edges, period):
    """Delay (s) of rising edge n against t0 + n * period, with its mean removed.

    Every interval must lie within a quarter period of the ideal one, so a missing or doubled
    edge is refused rather than read as a phase step.
    """
    edges = np.asarray(edges, dtype=float)
    if not period > 0:
        raise ValueError("the ideal period must be positive")
    if edges.ndim != 1 or edges.size < 16:
        raise ValueError(f"{edges.size} edges, at least 16 needed")
    if not np.all(np.isfinite(edges)):
        raise ValueError("an edge time is not finite")
    intervals = np.diff(edges)
    if np.any(np.abs(intervals - period) > period / 4):
        raise ValueError("an interval between edges is more than a quarter period off the ideal one")
    error = edges - edges[0] - period * np.arange(edges.size)
    return error - np.mean(error)


def spectrum(error, rate):
    """One-sided power spectral density (s^2/Hz) of a sequence sampled at rate, Hann window."""
    error = np.asarray(error, dtype=float)
    if error.ndim != 1 or error.size < 16 or not np.all(np.isfinite(error)) or not rate > 0:
        raise ValueError("a spectrum needs at least 16 finite samples and a positive rate")
    window = np.hanning(error.size)
    transform = np.fft.rfft((error - np.mean(error)) * window)
    density = 2 * np.abs(transform) ** 2 / (rate * np.sum(window ** 2))
    density[0] /= 2
    if error.size % 2 == 0:
        density[-1] /= 2
    frequency = np.fft.rfftfreq(error.size, 1 / rate)
    return frequency, density


def integrated_rms(frequency, density, band=BAND):
    """rms (s) of the spectrum integrated over the bins inside band, both ends included."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if not 0 < low < high:
        raise ValueError("the band must be positive and rising")
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("frequencies and densities must match")
    if frequency[-1] < high or frequency[1] > low:
        raise ValueError(f"the spectrum from {frequency[1]:.3g} to {frequency[-1]:.3g} Hz does not cover the band")
    inside = (frequency >= low) & (frequency <= high)
    return math.sqrt(float(np.sum(density[inside])) * (frequency[1] - frequency[0]))


def jitter(edges, period, band=BAND):
    """rms jitter (s) of rising edges against the ideal period, integrated over band."""
    error = phase_error(edges, period)
    if error.size * period < 2 / band[0]:
        raise ValueError(f"{error.size * period * 1e6:.1f} us of edges, at least {2e6 / band[0]:.1f} us needed")
    return integrated_rms(*spectrum(error, 1 / period), band)
