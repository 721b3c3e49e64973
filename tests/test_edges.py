import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import edges  # noqa: E402


def ramp_clock(period=2.0, cycles=5, points=40):
    """Triangle wave from 0 to 1, rising through 0.5 at period/4 + k*period."""
    time = np.linspace(0, cycles * period, cycles * points + 1)
    phase = (time / period) % 1
    return time, np.where(phase < 0.5, 2 * phase, 2 - 2 * phase)


def test_rising_crossings_are_interpolated():
    time, signal = ramp_clock()
    found = edges.crossings(time, signal, 0.5, "rise")
    assert found == pytest.approx(0.5 + 2.0 * np.arange(5), abs=1e-9)


def test_falling_crossings_sit_half_a_period_later():
    time, signal = ramp_clock()
    found = edges.crossings(time, signal, 0.5, "fall")
    assert found == pytest.approx(1.5 + 2.0 * np.arange(5), abs=1e-9)


def test_crossing_between_samples():
    found = edges.crossings([0.0, 1.0, 2.0], [0.0, 0.2, 1.0], 0.6, "rise")
    assert found == pytest.approx([1.5])


def test_sample_on_the_level_counts_once():
    found = edges.crossings([0, 1, 2, 3, 4], [0, 0.5, 0.5, 1, 0], 0.5, "rise")
    assert found == pytest.approx([1.0])


def test_periods_and_mean():
    assert edges.periods([1.0, 3.0, 6.0]) == pytest.approx([2.0, 3.0])
    assert edges.mean_period([0.0, 2.0, 4.0, 6.0]) == pytest.approx(2.0)


def test_last_before():
    found = edges.last_before([1.0, 2.0, 3.0], [0.5, 2.0, 2.5, 9.0])
    assert np.isnan(found[0])
    assert found[1:] == pytest.approx([2.0, 2.0, 3.0])


def test_wrong_periods_counts_each_bad_interval():
    clean = np.arange(10.0, 100.0, 8.0)
    assert edges.wrong_periods(clean, 8.0, 0.5, 5.0, 100.0) == 0
    assert edges.wrong_periods(clean, 4.0, 0.5, 5.0, 100.0) > 0
    skipped = np.delete(clean, 4)
    assert edges.wrong_periods(skipped, 8.0, 0.5, 5.0, 100.0) == 1
    shifted = clean.copy()
    shifted[4] += 1.0
    assert edges.wrong_periods(shifted, 8.0, 0.5, 5.0, 100.0) == 2


def test_wrong_periods_catches_silent_and_stopped_outputs():
    assert edges.wrong_periods([], 8.0, 0.5, 0.0, 100.0) == 1
    stopped = np.arange(2.0, 40.0, 8.0)
    assert edges.wrong_periods(stopped, 8.0, 0.5, 0.0, 100.0) == 1
    late = np.arange(60.0, 100.0, 8.0)
    assert edges.wrong_periods(late, 8.0, 0.5, 0.0, 100.0) == 1


@pytest.mark.parametrize("time, signal", [
    ([0, 1, 2], [0, 1]),
    ([0, 2, 1], [0, 1, 0]),
    ([0, 1, 2], [0, np.nan, 1]),
    ([0], [0]),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]]),
])
def test_garbled_waveforms_raise(time, signal):
    with pytest.raises(ValueError):
        edges.crossings(time, signal, 0.5)


def test_bad_edge_and_short_lists_raise():
    with pytest.raises(ValueError):
        edges.crossings([0, 1], [0, 1], 0.5, "up")
    with pytest.raises(ValueError):
        edges.periods([1.0])
    with pytest.raises(ValueError):
        edges.periods([1.0, 1.0, 2.0])
    with pytest.raises(ValueError):
        edges.wrong_periods([1.0, 2.0], 0.0, 0.1, 0.0, 3.0)
    with pytest.raises(ValueError):
        edges.last_before([2.0, 1.0], [3.0])


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_cubic_crossings_of_a_coarse_sine(edge):
    # 600 MHz sampled every 33.33 ps, 50 points a period, with an offset so that no sample sits on zero
    period = 1 / 600e6
    time = np.arange(0, 20e-9, period / 50) + 3.1e-12
    signal = 0.6 * np.sin(2 * np.pi * time / period)
    exact = np.arange(0 if edge == "rise" else 0.5, 20e-9 / period) * period
    exact = exact[(exact > time[1]) & (exact < time[-3])]
    cubic = edges.crossings_cubic(time, signal, 0.0, edge)
    linear = edges.crossings(time, signal, 0.0, edge)
    cubic, linear = (found[(found > time[1]) & (found < time[-3])] for found in (cubic, linear))
    assert cubic.size == exact.size
    assert np.max(np.abs(cubic - exact)) < 1e-3 * period / 50
    assert np.max(np.abs(cubic - exact)) < np.max(np.abs(linear - exact)) / 10


def test_cubic_crossings_fall_back_at_the_ends_and_refuse_garbage():
    time = np.array([0.0, 1.0, 2.0])
    assert edges.crossings_cubic(time, np.array([-1.0, 1.0, 2.0]), 0.0) == pytest.approx([0.5])
    with pytest.raises(ValueError):
        edges.crossings_cubic(time, np.array([-1.0, np.nan, 2.0]), 0.0)
    with pytest.raises(ValueError):
        edges.crossings_cubic(time[::-1], np.array([-1.0, 1.0, 2.0]), 0.0)
