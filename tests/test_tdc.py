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
    margin, code = tdc.window_margin(windows, steps)
    assert margin == pytest.approx(3.4 / 0.11 - 30) and code == (0, 0)
    reordered = {(1, 1): 3.2e-9, (0, 0): 3.4e-9}
    assert tdc.window_margin(reordered, steps) == (pytest.approx(3.4 / 0.11 - 30), (0, 0))
    short = {(0, 0): 3.4e-9, (1, 1): 2.9e-9}
    assert tdc.window_margin(short, steps) == (pytest.approx(-1), (1, 1))
    assert tdc.window_margin(short, {(1, 1): 100e-12, (0, 0): 110e-12}) == (pytest.approx(-1), (1, 1))


def test_window_margin_follows_the_step_in_place():
    windows = {(3, 3): 3.84e-9, (0, 0): 3.70e-9}
    line = {(3, 3): 119.2e-12, (0, 0): 103.4e-12}
    placed = {(3, 3): 122.0e-12, (0, 0): 120.0e-12}
    assert tdc.window_margin(windows, line) == (pytest.approx(3.84 / 0.1192 - 30), (3, 3))
    # a step 16 % longer in place takes the least margin to the other code
    assert tdc.window_margin(windows, placed) == (pytest.approx(3.70 / 0.120 - 30), (0, 0))
    assert tdc.window_margin(dict(reversed(windows.items())), dict(reversed(placed.items()))) == \
        (pytest.approx(3.70 / 0.120 - 30), (0, 0))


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


def placed_crossings(step_of_code, start=0.4e-9):
    values = {}
    for code in range(16):
        for k in range(tdc.STAGES):
            values[f"p{code}_{k}"] = start + step_of_code(code) * k
    return values


def test_placed_steps_of_every_code():
    steps = tdc.placed_steps(placed_crossings(lambda code: 100e-12 + 5e-12 * code))
    assert len(steps) == 16
    assert steps[(0, 0)] == pytest.approx(100e-12, rel=1e-6)
    assert steps[(3, 1)] == pytest.approx(165e-12, rel=1e-6)
    assert steps[(1, 3)] == pytest.approx(135e-12, rel=1e-6)


def test_placed_steps_fit_the_whole_line():
    values = placed_crossings(lambda code: 100e-12)
    # a slow second half shows in the fit, which the first 12 taps alone would miss
    for k in range(15, tdc.STAGES):
        values[f"p6_{k}"] += 40e-12 * (k - 14)
    steps = tdc.placed_steps(values)
    assert steps[(1, 2)] > 115e-12
    assert steps[(1, 1)] == pytest.approx(100e-12, rel=1e-6)


def test_placed_steps_reject_missing_or_reversed_crossings():
    values = placed_crossings(lambda code: 110e-12)
    del values["p9_29"]
    with pytest.raises(ValueError):
        tdc.placed_steps(values)
    values = placed_crossings(lambda code: 110e-12)
    for k in range(tdc.STAGES):
        values[f"p4_{k}"] = 5e-9 - 110e-12 * k
    with pytest.raises(ValueError):
        tdc.placed_steps(values)
    with pytest.raises(ValueError):
        tdc.placed_steps({})


def test_steady_order_measures_every_code_once():
    order = tdc.steady_order()
    measured = [code for code, flag in order if flag]
    assert sorted(measured) == list(range(16))
    # an unmeasured pass opens the run and follows the opening of the va1 switches
    conditioning = [n for n, (_, flag) in enumerate(order) if not flag]
    assert conditioning == [0, 13]
    assert order[1][0] == order[0][0] and order[0][0] & 3 == 0
    assert order[14][0] == order[13][0] and order[13][0] & 3 == 1
    # no va switch opens between a conditioning pass and the measured codes after it
    for (before, _), (after, _) in zip(order, order[1:]):
        opened = (before & 3) & ~(after & 3)
        assert not opened or (after & 3) == 1 and before == 15


def test_timeline_follows_the_spans():
    spans = {code: (code + 1) * 1e-9 for code in range(16)}
    passes = tdc.timeline(spans, settle=0.5e-9)
    assert passes[0] == (0, False, 0.0, pytest.approx(0.5e-9), pytest.approx(1.5e-9))
    assert passes[1] == (0, True, pytest.approx(1.5e-9), pytest.approx(2.0e-9), pytest.approx(3.0e-9))
    code, _, start, edge, end = passes[2]
    assert code == 4 and start == pytest.approx(3.0e-9) and end - edge == pytest.approx(5e-9)
    assert all(a[4] == b[2] for a, b in zip(passes, passes[1:]))


def test_pwl_steps_between_levels():
    line = tdc.pwl("Vx", "px", [1e-9, 3e-9], 0, "{vdd}", False, 100e-12)
    assert line == ("Vx px 0 PWL(0 0 1.00000e-09 0 1.10000e-09 {vdd} "
                    "3.00000e-09 {vdd} 3.10000e-09 0)")
    assert tdc.pwl("Vx", "px", [], 0, "1.2", True, 1e-10) == "Vx px 0 PWL(0 1.2)"


def test_placed_deck_holds_the_window_state(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    estimates = {code: 100e-12 for code in range(16)}
    deck = tdc.placed_deck(1.2, estimates, "/run/step_window.osdi")
    assert "Xtdc ckv ref_b gate cs1 cs0 va1 va0" in deck
    assert "Xg gate vss vdd vss" in deck and "Xbr ref_b vss vdd vss" in deck
    passes = tdc.timeline({code: 30 * 100e-12 * tdc.SPAN_FACTOR + 0.3e-9 for code in range(16)})
    # the first measured pass carries the second ckv edge, which falls, so tap 0 rises
    code, measured, _, edge, end = passes[1]
    assert measured and f"p{code}_0 when v(xtdc.tap0)=0.6000 rise=1 from={edge:.5e} to={end:.5e}" in deck
    assert f"p{code}_29 when v(xtdc.tap29)=0.6000 fall=1" in deck
    code, _, _, edge, _ = passes[2]
    assert f"p{code}_0 when v(xtdc.tap0)=0.6000 fall=1 from={edge:.5e}" in deck
    assert deck.count(".meas tran p") == 16 * tdc.STAGES
    assert f".tran {tdc.TSTEP} {passes[-1][4]:.5e} 0 2.000e-10" in deck
    # fine steps from just before each measured edge to the end of its pass
    code, _, _, edge, end = passes[1]
    assert f"Nfine0 0 step_window start={edge - tdc.EDGE_LEAD:.5e} stop={end:.5e}" in deck
    assert deck.count("Nfine") == 16 and "pre_osdi /run/step_window.osdi" in deck


def test_code_steps_follow_the_passes():
    passes = [(0, False, 0.0, 0.4e-9, 1e-9), (5, True, 1e-9, 1.4e-9, 2e-9), (6, True, 2e-9, 2.4e-9, 3e-9)]
    lines = tdc.code_steps(passes, 1.2).splitlines()
    assert lines[0] == "Vcs1 pcs1 0 PWL(0 0)"
    assert lines[2] == "Vcs0 pcs0 0 PWL(0 0 1.00000e-09 0 1.10000e-09 1.2000)"
    assert lines[4] == "Vva1 pva1 0 PWL(0 0 2.00000e-09 0 2.10000e-09 1.2000)"
    assert lines[6] == ("Vva0 pva0 0 PWL(0 0 1.00000e-09 0 1.10000e-09 1.2000 "
                        "2.00000e-09 1.2000 2.10000e-09 0)")


def test_steady_window_deck_measures_each_code_after_its_reset():
    estimates = {code: 100e-12 for code in range(16)}
    deck = tdc.steady_window_deck(1.2, estimates, "/run/step_window.osdi")
    assert deck.count("_en_rise when") == 16 and deck.count("_en_fall when") == 16
    half = 32 * 100e-12 * tdc.SPAN_FACTOR + 1e-9
    passes = tdc.timeline({code: 2 * half for code in range(16)})
    code, _, _, edge, end = passes[1]
    assert f"c{code}_en_fall when v(en)=0.6000 fall=1 from={edge:.5e} to={end:.5e}" in deck
    assert f"{edge + half:.5e} {{vdd}} {edge + half + 100e-12:.5e} 0" in deck
    assert f"Nfine0 0 step_window start={edge - tdc.EDGE_LEAD:.5e} stop={edge + half:.5e}" in deck


def test_windows_of_the_steady_deck():
    values = {"c0_en_rise": 1.2e-9, "c0_en_fall": 4.6e-9, "c13_en_rise": 30.1e-9, "c13_en_fall": 32.9e-9}
    assert tdc.windows(values, [0, 13]) == {(0, 0): pytest.approx(3.4e-9), (3, 1): pytest.approx(2.8e-9)}
    del values["c13_en_fall"]
    with pytest.raises(ValueError):
        tdc.windows(values, [0, 13])


def test_fine_steps_between_window_edges():
    lines = tdc.fine_steps([(1e-9, 2e-9), (5e-9, 6.5e-9)], "/run/step_window.osdi").splitlines()
    assert lines[:3] == ["Nfine0 0 step_window start=1.00000e-09 stop=2.00000e-09",
                         "Nfine1 0 step_window start=5.00000e-09 stop=6.50000e-09",
                         ".model step_window step_window fine=33p coarse=2.000e-10"]
    assert "pre_osdi /run/step_window.osdi" in lines
    assert "Nfine" not in tdc.fine_steps([], "x")


def test_fine_steps_reject_disordered_windows():
    for windows in ([(2e-9, 1e-9)], [(1e-9, 3e-9), (2e-9, 4e-9)], [(0.0, 1e-9)], [(1e-9, np.nan)],
                    [(1e-9, 1e-9)]):
        with pytest.raises(ValueError):
            tdc.fine_steps(windows, "x")


def test_ramp_deck_fine_over_each_window(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    deck = tdc.ramp_deck(2, 2, "/run/step_window.osdi")
    period = tdc.T_REF + tdc.T_CKV / tdc.RAMP_CYCLES
    windows = [line.split()[3:5] for line in deck.splitlines() if line.startswith("Nfine")]
    assert [float(start.split("=")[1]) for start, _ in windows] == pytest.approx(
        [2e-9 + n * period + tdc.RAMP_FINE[0] for n in range(tdc.RAMP_CYCLES)], abs=1e-13)
    assert [float(stop.split("=")[1]) for _, stop in windows] == pytest.approx(
        [2e-9 + n * period + tdc.RAMP_FINE[1] for n in range(tdc.RAMP_CYCLES)], abs=1e-13)
    # the running deck has no window to measure
    assert "Nfine" not in tdc.ramp_deck(2, 2, "x", gate_on=False, cycles=1)
