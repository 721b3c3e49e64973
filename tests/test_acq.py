import sys
from pathlib import Path

import numpy as np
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


class TableSearch:
    """Stands in for dco_codes.Search, with frequencies from a {pvt: MHz} table."""

    table = {}

    def __init__(self, folder, max_runs, workers):
        self.max_runs, self.runs, self.model = max_runs, 0, None

    def measure(self, codes_list):
        self.runs += len(codes_list)
        assert self.runs <= self.max_runs
        return [self.table[pvt] for pvt, _, _ in codes_list]

    def fit(self, codes_a, codes_b):
        self.model = (0.001, 1.0)


def band_of(monkeypatch, table):
    TableSearch.table = table
    monkeypatch.setattr(acq.dco_codes, "Search", TableSearch)
    return acq.find_band("unused", 600.0)


def test_find_band_looks_one_further_when_the_nearest_is_at_an_end(monkeypatch):
    # from 500 and 620 MHz at pvt 12 and 24 the guess is pvt 22; 21 ties 22 and wins, so 20 is run too
    table = {12: 500.0, 24: 620.0, 20: 599.5, 21: 597.0, 22: 603.0, 23: 610.0}
    pvt, measured, model = band_of(monkeypatch, table)
    assert pvt == 20 and set(measured) == {20, 21, 22, 23} and model is not None


def test_find_band_stays_when_the_nearest_is_inside(monkeypatch):
    table = {12: 500.0, 24: 620.0, 21: 590.0, 22: 601.0, 23: 611.0}
    pvt, measured, _ = band_of(monkeypatch, table)
    assert pvt == 22 and set(measured) == {21, 22, 23}


def test_find_band_at_the_top_code(monkeypatch):
    # the guess clamps to pvt 31, and a nearest band at 31 has nothing further
    table = {12: 300.0, 24: 420.0, 30: 560.0, 31: 575.0}
    pvt, measured, _ = band_of(monkeypatch, table)
    assert pvt == 31 and set(measured) == {30, 31}


def acq_sweep(offsets=None):
    """Rows of an ACQ sweep with 1.2 MHz steps, plus offsets in MHz at some codes."""
    return [{"run": "acq_up", "pvt": 21, "acq": code, "trk": 32,
             "f_tap_mhz": 580.0 + 1.2 * code + (offsets or {}).get(code, 0.0)} for code in range(32)]


@pytest.mark.parametrize("order", [1, -1])
def test_acq_steps_from_both_directions_in_either_order(order):
    even = acq_sweep()
    # a carry that falls going down only, and a large step going up only
    falling = acq_sweep({code: -1.5 for code in range(16, 32)})
    rising = acq_sweep({code: 0.6 for code in range(8, 32)})
    largest, least = acq.acq_steps([rising, falling][::order])
    assert largest == pytest.approx(1.8) and least == pytest.approx(-0.3)
    assert acq.acq_steps([even, even]) == pytest.approx((1.2, 1.2))


def test_acq_steps_refuse_a_gap_or_no_sweep():
    with pytest.raises(ValueError):
        acq.acq_steps([[row for row in acq_sweep() if row["acq"] % 2 == 0]])
    with pytest.raises(ValueError):
        acq.acq_steps([])


def test_acq_bench_prints_the_stepped_figures(monkeypatch, capsys, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(acq, "find_band", lambda folder: (21, {21: 600.5}, (0.001, 1.0)))
    sweeps = (acq_sweep(), acq_sweep({code: -1.5 for code in range(16, 32)}))
    # acq 16 reached while running reads 45 kHz above its settled fresh start, 0.3 of a 150 kHz TRK step
    running = [{16: 580.0 + 1.2 * 16 + 0.045}, {15: 580.0 + 1.2 * 15}]
    fresh = {15: 580.0 + 1.2 * 15, 16: 580.0 + 1.2 * 16}
    monkeypatch.setattr(acq.dco, "bank_comparison", lambda bank, width, fixed, folder, pool: (sweeps, running, fresh))
    ends = [{"pvt": 21, "acq": 16, "trk": 0, "f_tap_mhz": 595.0}, {"pvt": 21, "acq": 16, "trk": 63, "f_tap_mhz": 604.45}]
    monkeypatch.setattr(acq.dco, "measure", lambda *args, **options: ends)
    acq.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["acq_step_min_mhz"]) == pytest.approx(-0.3)
    assert float(printed["acq_step_mhz"]) == pytest.approx(1.2)
    assert float(printed["trk_step_khz"]) == pytest.approx(150.0)
    assert float(printed["running_fresh_trk_steps"]) == pytest.approx(0.3)
    assert int(printed["running_fresh_code"]) == 16
    assert int(printed["band_pvt"]) == 21 and np.isclose(float(printed["f_middle_mhz"]), 600.5)


def test_trk_step_from_the_ends_refuses_wrong_codes_and_a_fall():
    low = {"trk": 0, "f_tap_mhz": 595.0}
    assert acq.trk_step_mhz(low, {"trk": 63, "f_tap_mhz": 604.45}) == pytest.approx(0.15)
    with pytest.raises(ValueError):
        acq.trk_step_mhz({"trk": 63, "f_tap_mhz": 604.45}, low)
    with pytest.raises(ValueError):
        acq.trk_step_mhz(low, {"trk": 63, "f_tap_mhz": 594.0})
