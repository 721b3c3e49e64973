import math

import numpy as np

BAND = (10e3, 25e6)
# Welch segments of a 400 us run are 47 us long, 21 kHz apart
SEGMENTS = 16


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


def cross_spectra(output, source, rate, segments=SEGMENTS):
    """Welch estimates of S_oo, S_ss and S_os (one-sided) with Hann windows overlapping by half.

    Each segment loses its own straight line first, so a slow wander does not leak into the band.
    Returns the frequencies, the three spectra and the number of segments averaged.
    """
    output = np.asarray(output, dtype=float)
    source = np.asarray(source, dtype=float)
    if output.shape != source.shape or output.ndim != 1 or not rate > 0:
        raise ValueError("the output and the source must be equal sequences at a positive rate")
    if not (np.all(np.isfinite(output)) and np.all(np.isfinite(source))):
        raise ValueError("a sample is not finite")
    length = 2 * output.size // (segments + 1)
    if length < 16:
        raise ValueError(f"{output.size} samples are too few for {segments} segments")
    window = np.hanning(length)
    scale = 2 / (rate * np.sum(window ** 2))
    ramp = np.arange(length) - (length - 1) / 2
    count = 0
    total_oo = total_ss = total_os = 0
    for start in range(0, output.size - length + 1, length // 2):
        parts = []
        for values in (output[start:start + length], source[start:start + length]):
            values = values - np.mean(values)
            values = values - ramp * np.dot(ramp, values) / np.dot(ramp, ramp)
            parts.append(np.fft.rfft(values * window))
        total_oo = total_oo + np.abs(parts[0]) ** 2
        total_ss = total_ss + np.abs(parts[1]) ** 2
        total_os = total_os + parts[0] * np.conj(parts[1])
        count += 1
    frequency = np.fft.rfftfreq(length, 1 / rate)
    return frequency, scale * total_oo / count, scale * total_ss / count, scale * total_os / count, count


def coherent_density(output, source, rate, segments=SEGMENTS):
    """Frequencies and the density (s^2/Hz) of the part of output that follows source linearly.

    The coherent density |S_os|^2 / S_ss is biased up by S_oo / K for K averaged segments, and
    that bias is taken off, so a source with no effect reads near zero.
    """
    frequency, s_oo, s_ss, s_os, count = cross_spectra(output, source, rate, segments)
    if count < 4:
        raise ValueError("at least four segments are needed to separate a coherent part")
    with np.errstate(divide="ignore", invalid="ignore"):
        raw = np.where(s_ss > 0, np.abs(s_os) ** 2 / s_ss, 0.0)
    return frequency, np.clip((raw - s_oo / count) / (1 - 1 / count), 0.0, s_oo)


def coherent_rms(output, source, rate, band=BAND, segments=SEGMENTS):
    """rms (s) over band of the part of output that follows source linearly; below the first
    Welch bin the band starts at that bin."""
    frequency, coherent = coherent_density(output, source, rate, segments)
    return integrated_rms(frequency, coherent, (max(band[0], frequency[1]), band[1]))


def welch_density(output, rate, segments=SEGMENTS):
    """Frequencies and the Welch density (s^2/Hz) of output, on the bins of coherent_density."""
    frequency, s_oo, _, _, _ = cross_spectra(output, output, rate, segments)
    return frequency, s_oo


def ssb_dbc(frequency, density, carrier):
    """L(f) in dBc/Hz of a one-sided time-error density (s^2/Hz) on a carrier (Hz): S_phi / 2."""
    density = np.asarray(density, dtype=float)
    if not carrier > 0 or np.any(density < 0):
        raise ValueError("the carrier must be positive and the density not negative")
    with np.errstate(divide="ignore"):
        return 10 * np.log10((2 * math.pi * carrier) ** 2 * density / 2)
