"""Edge times, periods and period checks on sampled waveforms."""

import numpy as np


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise ValueError(f"time {time.shape} and signal {signal.shape} must be one-dimensional and alike")
    if time.size < 2:
        raise ValueError("a waveform needs at least two samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("waveform holds NaN or infinite samples")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must rise strictly")
    return time, signal


def crossings(time, signal, level, edge="rise"):
    """Times at which signal crosses level on the given edge, linearly interpolated.

    A sample exactly at the level counts with the side it came from, so a flat top at the
    level gives one crossing, not two."""
    if edge not in ("rise", "fall"):
        raise ValueError(f"edge must be 'rise' or 'fall', not {edge!r}")
    time, signal = _waveform(time, signal)
    above = signal >= level if edge == "rise" else signal <= level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    before, after = signal[starts], signal[starts + 1]
    share = (level - before) / (after - before)
    return time[starts] + share * (time[starts + 1] - time[starts])


def crossings_cubic(time, signal, level, edge="rise"):
    """Times at which signal crosses level on the given edge, from a cubic through the two samples on
    either side of each crossing. At the loop deck's step a ring's tap is sampled about 50 times a
    period, and a line between two samples leaves about 0.1 TRK step of rms noise on a frequency read
    over 5 ns; the cubic leaves about a third of that. A crossing without two samples on each side, or
    whose cubic has no root between its samples, is taken linearly."""
    linear = crossings(time, signal, level, edge)
    time, signal = _waveform(time, signal)
    above = signal >= level if edge == "rise" else signal <= level
    starts = np.flatnonzero(~above[:-1] & above[1:])
    result = linear.copy()
    for number, start in enumerate(starts):
        if start < 1 or start + 3 > time.size:
            continue
        span = time[start + 1] - time[start]
        local = (time[start - 1:start + 3] - time[start]) / span
        roots = np.roots(np.polyfit(local, signal[start - 1:start + 3] - level, 3))
        inside = [root.real for root in roots if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        if inside:
            guess = (linear[number] - time[start]) / span
            result[number] = time[start] + span * min(inside, key=lambda root: abs(root - guess))
    return result


def last_before(edges, moments):
    """For each moment, the latest edge at or before it (NaN where there is none)."""
    edges = np.asarray(edges, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if np.any(np.diff(edges) < 0):
        raise ValueError("edges must be in time order")
    index = np.searchsorted(edges, moments, side="right") - 1
    result = np.full(moments.shape, np.nan)
    found = index >= 0
    result[found] = edges[index[found]]
    return result


def periods(edges):
    """Intervals between successive edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 2:
        raise ValueError("periods need at least two edges")
    intervals = np.diff(edges)
    if np.any(intervals <= 0):
        raise ValueError("edges must rise strictly")
    return intervals


def mean_period(edges):
    return float(np.mean(periods(edges)))


def wrong_periods(edges, period, tolerance, start, stop):
    """Number of periods between start and stop that miss the expected period by more than tolerance.

    A lead-in before the first edge or a tail after the last one that is longer than a period plus
    the tolerance counts once, so an output that stops or never starts is never a clean result."""
    if not (period > 0 and 0 <= tolerance < period and stop > start):
        raise ValueError(f"bad period {period}, tolerance {tolerance} or window {start} to {stop}")
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size == 0:
        return 1
    wrong = 0
    if inside.size >= 2:
        wrong += int(np.sum(np.abs(periods(inside) - period) > tolerance))
    wrong += int(inside[0] - start > period + tolerance)
    wrong += int(stop - inside[-1] > period + tolerance)
    return wrong
