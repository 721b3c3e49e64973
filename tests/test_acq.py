import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import acq  # noqa: E402


def test_nearest_band_takes_the_middle_nearest_the_target():
    assert acq.nearest_band({17: 585.0, 18: 603.0, 19: 621.0}, 600.0) == 18
    assert acq.nearest_band({17: 598.0, 18: 619.0}, 600.0) == 17


def test_nearest_band_in_either_order_and_on_a_tie():
    assert acq.nearest_band({19: 610.0, 18: 594.0}, 600.0) == 18
    assert acq.nearest_band({18: 594.0, 19: 610.0}, 600.0) == 18
    assert acq.nearest_band({21: 605.0, 20: 595.0}, 600.0) == 20


def test_nearest_band_refuses_nothing_and_garbage():
    with pytest.raises(ValueError):
        acq.nearest_band({}, 600.0)
    with pytest.raises(ValueError):
        acq.nearest_band({18: float("nan"), 19: 601.0}, 600.0)
