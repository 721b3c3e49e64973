import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ring  # noqa: E402


def test_band_range_of_known_bands():
    bands = [(289.0, 301.0), (296.5, 308.0), (998.0, 1130.0)]
    assert ring.band_range(bands) == pytest.approx((289.0, 1130.0))


def test_band_range_in_either_order():
    rising = [(300.0, 320.0), (310.0, 340.0), (330.0, 360.0)]
    assert ring.band_range(rising) == pytest.approx((300.0, 360.0))
    assert ring.band_range(rising[::-1]) == pytest.approx((300.0, 360.0))
    # a lowest bottom and a highest top in the middle bands, not at the ends
    uneven = [(305.0, 330.0), (300.0, 370.0), (310.0, 365.0)]
    assert ring.band_range(uneven) == pytest.approx((300.0, 370.0))
    assert ring.band_range(uneven[::-1]) == pytest.approx((300.0, 370.0))


def test_band_range_keeps_bottom_and_top_apart():
    # the top of a band is never taken for a bottom, nor the other way round
    assert ring.band_range([(400.0, 900.0), (450.0, 500.0)]) == pytest.approx((400.0, 900.0))


@pytest.mark.parametrize("bands", [
    [],
    [(300.0,)],
    [(300.0, 320.0, 340.0)],
    [(300.0, float("nan"))],
    [(300.0, float("inf"))],
    [(320.0, 300.0)],
    [(300.0, 300.0)],
    [("300", "x")],
])
def test_band_range_rejects_garbled_bands(bands):
    with pytest.raises(ValueError):
        ring.band_range(bands)
