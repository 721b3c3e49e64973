import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import tdc  # noqa: E402


def word_from_levels(levels):
    # flip-flop outputs for ckv levels d[k]; even taps are inverted
    return [d ^ (1 - k % 2) for k, d in enumerate(levels)]


def test_decode_rising_edge():
    levels = [1] * 6 + [0] * 24
    assert tdc.decode_edge(word_from_levels(levels)) == 5


def test_decode_skips_falling_edge():
    levels = [0] * 4 + [1] * 7 + [0] * 19
    assert tdc.decode_edge(word_from_levels(levels)) == 10


def test_rising_edges_one_period_apart():
    levels = [1] * 3 + [0] * 7 + [1] * 7 + [0] * 7 + [1] * 6
    assert tdc.rising_edges(word_from_levels(levels)) == [2, 16]


def test_decode_rejects_garbled_words():
    with pytest.raises(ValueError):
        tdc.decode_edge(word_from_levels([0] * 30))
    with pytest.raises(ValueError):
        tdc.decode_edge([0, 1, 2])
    with pytest.raises(ValueError):
        tdc.decode_edge([])


def test_ramp_step_slope():
    step = 112e-12
    delays = np.arange(6) * 150e-12
    positions = np.floor(delays / step + 2.3)
    assert tdc.ramp_step(delays, positions) == pytest.approx(step, rel=0.12)


def test_ramp_step_rejects_reversed_or_short_ramps():
    with pytest.raises(ValueError):
        tdc.ramp_step([0, 1e-10, 2e-10], [5, 4, 3])
    with pytest.raises(ValueError):
        tdc.ramp_step([0, 1e-10], [1, 2])
    with pytest.raises(ValueError):
        tdc.ramp_step([0, 1e-10, np.nan], [1, 2, 3])


def test_line_step():
    crossings = 0.5e-9 + 118e-12 * np.arange(30)
    assert tdc.line_step(crossings) == pytest.approx(118e-12, rel=1e-6)
    with pytest.raises(ValueError):
        tdc.line_step([1e-9, np.nan, 2e-9, 3e-9])
    with pytest.raises(ValueError):
        tdc.line_step(crossings[::-1])
