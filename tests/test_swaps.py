import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "dev"))
import swaps  # noqa: E402


def test_code_of_reads_msb_first():
    # three samples of a 3-bit bus: 5, 2 and 7
    bits = np.array([[1.2, 0.0, 1.2], [0.0, 1.2, 1.2], [1.2, 0.0, 1.2]])
    assert list(swaps.code_of(bits, 1.2)) == [5, 2, 7]


def test_code_of_refuses_garbled_samples():
    with pytest.raises(ValueError):
        swaps.code_of(np.array([1.2, 0.0]), 1.2)
    with pytest.raises(ValueError):
        swaps.code_of(np.array([[np.nan, 0.0]]), 1.2)


def test_settle_times_finds_the_next_change():
    time = np.arange(10.0)
    codes = np.array([3, 3, 3, 4, 4, 4, 4, 2, 2, 2])
    found = swaps.settle_times(time, codes, [0.5, 4.0, 8.0])
    assert found[0] == 3.0 and found[1] == 7.0 and np.isnan(found[2])


def test_settle_times_refuses_mismatch_and_late_moments():
    with pytest.raises(ValueError):
        swaps.settle_times(np.arange(3.0), np.arange(4), [0.0])
    with pytest.raises(ValueError):
        swaps.settle_times(np.arange(3.0), np.arange(3), [5.0])


def test_cycle_frequencies_of_two_clocks():
    # 600 MHz in the first reference cycle, 300 MHz in the second
    fast = np.arange(0, 20e-9, 1 / 600e6) + 0.1e-9
    slow = np.arange(20e-9, 40e-9, 1 / 300e6) + 0.1e-9
    result = swaps.cycle_frequencies([0.0, 20e-9, 40e-9], np.concatenate([fast, slow]))
    assert result == pytest.approx([600e6, 300e6], rel=1e-9)


def test_cycle_frequencies_needs_edges():
    with pytest.raises(ValueError):
        swaps.cycle_frequencies([0.0], [1e-9, 2e-9, 3e-9])
    with pytest.raises(ValueError):
        swaps.cycle_frequencies([0.0, 20e-9], [1e-9, 2e-9])
