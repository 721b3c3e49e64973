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


def test_usable_steps_full_line():
    assert tdc.usable_steps(100e-12, 3.3e-9, 100e-12, 200e-12, 300e-12) == pytest.approx(30)


def test_usable_steps_short_window_and_early_hold():
    # a window of 25 steps fills 26 taps once the line runs on 100 ps past en
    assert tdc.usable_steps(100e-12, 2.5e-9, 100e-12, 200e-12, 300e-12) == pytest.approx(26)
    # the input held 200 ps before the line stops leaves two stale taps at the input end
    assert tdc.usable_steps(100e-12, 3.3e-9, 100e-12, 250e-12, 50e-12) == pytest.approx(28)
    # entry and stop swapped shorten the reach
    assert tdc.usable_steps(100e-12, 2.5e-9, 200e-12, 100e-12, 300e-12) == pytest.approx(24)


def test_span_steps_of_450_mhz_period():
    step = tdc.T_450 / 20
    assert tdc.span_steps(step, 40 * step, 0, 0, 0) == pytest.approx(10)
    assert tdc.span_steps(step / 2, 40 * step, 0, 0, 0) == pytest.approx(30 - 40)


def test_span_steps_rejects_missing_timing():
    with pytest.raises(ValueError):
        tdc.span_steps(100e-12, 3.3e-9, None, 0, 0)
    with pytest.raises(ValueError):
        tdc.span_steps(100e-12, np.nan, 0, 0, 0)
    with pytest.raises(ValueError):
        tdc.span_steps(0, 3.3e-9, 0, 0, 0)


def test_window_margin_takes_the_least_code():
    windows = {(0, 0): 3.4e-9, (1, 1): 3.2e-9}
    steps = {(0, 0): 110e-12, (1, 1): 100e-12}
    assert tdc.window_margin(windows, steps) == pytest.approx(3.4 / 0.11 - 30)
    reordered = {(1, 1): 3.2e-9, (0, 0): 3.4e-9}
    assert tdc.window_margin(reordered, steps) == pytest.approx(3.4 / 0.11 - 30)
    short = {(0, 0): 3.4e-9, (1, 1): 2.9e-9}
    assert tdc.window_margin(short, steps) == pytest.approx(-1)


def test_window_margin_rejects_unmatched_codes():
    with pytest.raises(ValueError):
        tdc.window_margin({(0, 0): 3.4e-9}, {(1, 1): 110e-12})
    with pytest.raises(ValueError):
        tdc.window_margin({}, {})
    with pytest.raises(ValueError):
        tdc.window_margin({(0, 0): None}, {(0, 0): 110e-12})


def test_least_margin_pairs_events():
    assert tdc.least_margin([500e-12, 300e-12], [100e-12, 200e-12]) == pytest.approx(100e-12)
    assert tdc.least_margin([300e-12, 500e-12], [200e-12, 100e-12]) == pytest.approx(100e-12)
    assert tdc.least_margin([100e-12], [150e-12]) == pytest.approx(-50e-12)
    with pytest.raises(ValueError):
        tdc.least_margin([1e-9], [1e-9, 2e-9])
    with pytest.raises(ValueError):
        tdc.least_margin([None], [1e-9])


def test_latest_event():
    assert tdc.latest([3e-9, 5e-9, 4e-9]) == 5e-9
    assert tdc.latest([5e-9, 3e-9]) == 5e-9
    with pytest.raises(ValueError):
        tdc.latest([])
    with pytest.raises(ValueError):
        tdc.latest([1e-9, None])


def test_choose_code_stays_in_range():
    steps = {(0, 0): 90e-12, (1, 1): 118e-12, (2, 2): 130e-12, (3, 3): 110e-12}
    assert tdc.choose_code(steps) == (3, 3)
    # the nearest step overall is out of range
    assert tdc.choose_code({(0, 0): 99.9e-12, (1, 1): 124.5e-12}) == (1, 1)
    with pytest.raises(ValueError):
        tdc.choose_code({(0, 0): 90e-12, (1, 1): 130e-12})


def window_values(cs, legs_off):
    values = {"w_en_rise": 1.0e-9, "w_en_fall": 4.0e-9, "w_sclk": 4.5e-9,
              "w_hold_n": 4.05e-9, "w_hold_p": 4.08e-9, "w_enter_a": 1.05e-9}
    for k, (net, _) in enumerate(tdc.leg_nets(cs)):
        values[f"w_on_{net}"] = 1.1e-9 + k * 10e-12
        values[f"w_off_{net}"] = legs_off[k]
    return values


def test_freeze_timing_from_the_last_leg():
    offs = [4.10e-9, 4.30e-9, 4.20e-9, 4.25e-9]
    timing = tdc.freeze_timing(window_values(1, offs), "w_", 1)
    assert timing["window"] == pytest.approx(3.0e-9)
    assert timing["stop"] == pytest.approx(300e-12)
    assert timing["hold"] == pytest.approx(80e-12)
    assert timing["enter"] == pytest.approx(130e-12)
    assert timing["sample"] == pytest.approx(500e-12)


def test_freeze_timing_rejects_a_missing_leg():
    values = window_values(3, [4.1e-9] * 6)
    del values["w_off_g1"]
    with pytest.raises(ValueError):
        tdc.freeze_timing(values, "w_", 3)


def test_smp_delay_of_each_code_from_the_window_deck():
    values = {"c0_ref": 1.05e-9, "c0_en_fall": 4.9e-9, "c0_smp": 5.85e-9,
              "c5_ref": 1.05e-9, "c5_en_fall": 4.5e-9, "c5_smp": 5.45e-9}
    delays = tdc.smp_delays(values, [0, 5])
    assert delays == {(0, 0): pytest.approx(4.8e-9), (1, 1): pytest.approx(4.4e-9)}


def test_smp_delay_rejects_a_missing_or_early_smp():
    values = {"c0_ref": 1.05e-9, "c0_en_fall": 4.9e-9}
    with pytest.raises(ValueError):
        tdc.smp_delays(values, [0])
    with pytest.raises(ValueError):
        tdc.smp_delays(dict(values, c0_smp=4.0e-9), [0])


def test_window_deck_stops_at_sclk_or_smp():
    assert "v(sclk) >" in tdc.window_deck(1.2, [3]) and "c3_smp" not in tdc.window_deck(1.2, [3])
    deck = tdc.window_deck(1.2, [3], until="smp")
    assert "stop when v(smp) >" in deck and "c3_smp" in deck and "c3_ref" in deck
    with pytest.raises(ValueError):
        tdc.window_deck(1.2, [3], until="en")
