import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dco  # noqa: E402
import dco_codes  # noqa: E402
import edges  # noqa: E402


def square(period, high, cycles, step, rise=20e-12):
    """Trapezoid clock from 0 to 1.2 V starting low, sampled on an uneven grid."""
    rng = np.random.default_rng(7)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(cycles * period / step)) * step)
    phase = np.mod(time, period)
    up = np.clip(phase / rise, 0, 1)
    down = np.clip((phase - high) / rise, 0, 1)
    return time, 1.2 * (up - down)


def test_frequency_and_duty_of_a_clock():
    time, value = square(period=1.6e-9, high=0.5e-9, cycles=12, step=20e-12)
    rises = edges.crossings(time, value, 0.6, "rise")
    falls = edges.crossings(time, value, 0.6, "fall")
    assert dco.frequency(rises, skip=2, periods=8) == pytest.approx(625e6, rel=1e-4)
    assert dco.duty(rises, falls, skip=2, periods=8) == pytest.approx(0.5 / 1.6, abs=2e-3)


def test_frequency_needs_enough_edges():
    with pytest.raises(ValueError):
        dco.frequency([1e-9, 2e-9, 3e-9], skip=2, periods=2)
    with pytest.raises(ValueError):
        dco.duty([1e-9, 2e-9, 3e-9], [], skip=0, periods=2)


def test_mean_between_a_ramp():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    assert dco.mean_between(time, 2 * time, 1.0, 3.0) == pytest.approx(4.0)
    with pytest.raises(ValueError):
        dco.mean_between(time, time, 3.0, 5.0)


def test_band_overlap_takes_the_worst_pair():
    bands = [(400.0, 440.0), (420.0, 470.0), (460.0, 500.0)]
    # first pair 20 of 40 (50 %), second 10 of 50 (20 %)
    assert dco.band_overlap(bands) == pytest.approx(20.0)
    reordered = [(400.0, 450.0), (440.0, 480.0), (460.0, 500.0)]
    # first pair 10 of 50 (20 %), second 20 of 40 (50 %)
    assert dco.band_overlap(reordered) == pytest.approx(20.0)
    assert dco.band_overlap([(400.0, 420.0), (430.0, 450.0)]) == pytest.approx(-50.0)


def test_band_overlap_fails_a_band_that_steps_back():
    forward = [(500.0, 540.0), (530.0, 570.0)]
    backward = [(500.0, 540.0), (530.0, 570.0), (500.0, 540.0), (530.0, 570.0)]
    assert dco.band_overlap(forward) == pytest.approx(25.0)
    assert dco.band_overlap(backward) == pytest.approx(-100.0)
    assert dco.band_overlap(list(reversed(forward))) == pytest.approx(-100.0)
    # a band inside the one below, and one that only its top end passes
    assert dco.band_overlap([(500.0, 560.0), (510.0, 550.0), (540.0, 600.0)]) == pytest.approx(-100.0)
    assert dco.band_overlap([(540.0, 600.0), (500.0, 620.0)]) == pytest.approx(-100.0)


def test_band_overlap_rejects_bad_bands():
    with pytest.raises(ValueError):
        dco.band_overlap([(400.0, 440.0)])
    with pytest.raises(ValueError):
        dco.band_overlap([(440.0, 440.0), (450.0, 460.0)])


def test_largest_step_and_monotonicity():
    rising = {0: 100.0, 1: 100.2, 15: 103.0, 16: 103.5, 31: 106.0}
    assert dco.largest_step(rising) == pytest.approx((0.5, 0.2))
    falling_carry = {15: 103.0, 16: 102.9, 30: 105.8, 31: 106.0}
    assert dco.largest_step(falling_carry) == pytest.approx((0.2, -0.1))
    with pytest.raises(ValueError):
        dco.largest_step({0: 100.0, 2: 101.0})


def even_bank(steps):
    """Frequencies of a bank whose step from code c to c + 1 is steps[c]."""
    return dict(enumerate(100.0 + np.concatenate(([0.0], np.cumsum(steps)))))


def test_step_spread_of_one_doubled_carry():
    steps = np.full(63, 0.1)
    steps[31] = 0.2
    mean = (62 * 0.1 + 0.2) / 63
    assert dco.step_spread(even_bank(steps)) == pytest.approx((0.2 - mean) / mean)
    assert dco.step_spread(even_bank(np.full(63, 0.1))) == pytest.approx(0.0, abs=1e-9)


def test_step_spread_takes_the_worst_step_of_either_sign_in_either_order():
    high_first = np.full(63, 1.0)
    high_first[3], high_first[35] = 1.3, 0.5
    low_first = np.full(63, 1.0)
    low_first[3], low_first[35] = 0.5, 1.3
    mean = (61 + 1.8) / 63
    for steps in (high_first, low_first):
        assert dco.step_spread(even_bank(steps)) == pytest.approx((mean - 0.5) / mean)
    high_first[3], high_first[35] = 1.7, 0.7
    low_first[3], low_first[35] = 0.7, 1.7
    mean = (61 + 2.4) / 63
    for steps in (high_first, low_first):
        assert dco.step_spread(even_bank(steps)) == pytest.approx((1.7 - mean) / mean)


def test_step_spread_rejects_gaps_and_garbage():
    bank = even_bank(np.full(63, 0.1))
    with pytest.raises(ValueError):
        dco.step_spread({code: f for code, f in bank.items() if code != 17})
    with pytest.raises(ValueError):
        dco.step_spread({**bank, 5: float("nan")})
    with pytest.raises(ValueError):
        dco.step_spread({0: 100.0, 1: 100.1})
    with pytest.raises(ValueError):
        dco.step_spread({code: -f for code, f in bank.items()})


def test_code_solver_inverts_a_known_law():
    def law(code):
        return 1.0 / (2e-3 - 2e-5 * code)

    slope = dco_codes.inverse_slope(10, law(10), 20, law(20))
    assert slope == pytest.approx(-2e-5)
    assert dco_codes.solve_code(10, law(10), slope, law(17), 31) == 17
    assert dco_codes.solve_code(10, law(10), slope, 1e4, 31) == 31
    with pytest.raises(ValueError):
        dco_codes.solve_code(10, law(10), 2e-5, law(17), 31)
    with pytest.raises(ValueError):
        dco_codes.inverse_slope(5, 500.0, 5, 510.0)


def test_bank_capacitance_reads_the_drawn_units():
    netlist = "\n".join([
        "XCPVT0_p1 p1 pvt_x0_p1 cap_cmim w=10.0e-6 l=10.0e-6 m=1",
        "XCPVT3_p0 p0 pvt_x3_p0 cap_cmim w=10.0e-6 l=10.0e-6 m=2",
        "XCACQ0_p2 p2 acq_x0_p2 cap_cmim w=10.0e-6 l=10.0e-6 m=1",
        "XMSPVT0_p1 pvt_x0_p1 pvt[0] vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 m=1",
    ])
    # 150 fF of area and 1.6 fF of edge a unit, three units
    assert dco.bank_capacitance(netlist, "xcpvt") == pytest.approx(3 * 151.6e-3)
    with pytest.raises(ValueError):
        dco.bank_capacitance(netlist, "xctrk")


def test_sweep_band_holds_600_mhz_nearest_its_centre():
    bands = [(550.0, 610.0), (590.0, 640.0), (620.0, 680.0)]
    assert dco.sweep_band(bands) == 1
    assert dco.sweep_band(bands[::-1]) == 1
    # a corner that misses 600 MHz takes the nearest band
    assert dco.sweep_band([(400.0, 480.0), (470.0, 560.0), (550.0, 590.0)]) == 2
    assert dco.sweep_band([(610.0, 660.0), (650.0, 700.0)]) == 0


def test_print_figures_prints_each_and_stops_at_one_not_finite(capsys):
    dco.print_figures({"fmin_mhz": 184.71, "band_pvt": 21})
    assert capsys.readouterr().out == "fmin_mhz = 184.71\nband_pvt = 21\n"
    with pytest.raises(dco.spicerun.SimulationError):
        dco.print_figures({"fmin_mhz": 184.71, "fmax_mhz": float("nan")})


# codes stepped while the ring runs

def test_held_frequency_reads_the_last_or_the_first_whole_periods():
    rises = np.array([0.0, 1.0, 2.0, 3.0, 4.1, 5.2, 6.3]) * 1e-9
    frequency, first, last = dco.held_frequency(rises, 1.5e-9, 6.5e-9)
    assert (frequency, first, last) == pytest.approx((3 / 3.3e-9, 3.0e-9, 6.3e-9))
    frequency, first, last = dco.held_frequency(rises, 1.5e-9, 6.5e-9, last=False)
    assert (frequency, first, last) == pytest.approx((3 / 3.2e-9, 2.0e-9, 5.2e-9))


def test_held_frequency_fails_with_too_few_periods():
    rises = np.arange(12) / 600e6
    with pytest.raises(ValueError):
        dco.held_frequency(rises, 2e-9, 5.5e-9)
    # a 600 MHz ring holds only two whole periods in most 5 ns windows
    with pytest.raises(ValueError):
        dco.held_frequency(rises + 0.4e-9, 13e-9, 18e-9)
    assert dco.held_frequency(rises + 0.4e-9, 10.5e-9, 18e-9)[0] == pytest.approx(600e6)
    with pytest.raises(ValueError):
        dco.held_frequency(rises, 5e-9, 5e-9)


def stepped_file(path, freqs, hold=20e-9, edge=0.15, high=0.4, vdd=1.2, current=-2.5e-3):
    """Windows of a ring whose tap runs at freqs[k] MHz in hold k, written as the stepped deck writes
    them; returns the windows."""
    rng = np.random.default_rng(3)
    time = np.cumsum(rng.uniform(0.5, 1.5, int(len(freqs) * hold / 33e-12) + 50) * 33e-12)
    time = time[time <= len(freqs) * hold]
    index = np.minimum((time // hold).astype(int), len(freqs) - 1)
    starts = np.concatenate(([0.0], np.cumsum(np.array(freqs) * 1e6 * hold)))
    phase = starts[index] + np.array(freqs)[index] * 1e6 * (time - index * hold)
    fraction = np.mod(phase - 0.3, 1.0)
    ckv = vdd * (np.clip(fraction / edge, 0, 1) - np.clip((fraction - high) / edge, 0, 1))
    # a triangle, whose crossings linear interpolation finds exactly
    swing = 0.5 * np.arcsin(np.sin(2 * np.pi * phase)) * 2 / np.pi
    waves = np.column_stack([time, ckv, np.full(time.size, current), 0.6 + swing, 0.6 - swing])
    windows = [((k + 1) * hold - dco.READ_WINDOW, (k + 1) * hold) for k in range(len(freqs))]
    rows = []
    for start, stop in windows:
        first = np.searchsorted(time, start) - 1
        last = min(np.searchsorted(time, stop, side="right"), time.size - 1)
        rows.append(waves[first:last + 1])
    np.savetxt(path, np.vstack(rows))
    return windows


@pytest.mark.parametrize("order", [1, -1])
def test_stepped_windows_give_a_known_step(tmp_path, order):
    codes = list(range(6))[::order]
    law = {code: 600.0 + 0.15 * code for code in codes}
    windows = stepped_file(tmp_path / "sweep.dat", [law[code] for code in codes])
    waves = dco.read_windows(tmp_path / "sweep.dat", windows)
    readings = {code: dco.read_held(wave, start, stop, 1.2)
                for code, wave, (start, stop) in zip(codes, waves, windows)}
    for code, reading in readings.items():
        assert reading["f_tap_mhz"] == pytest.approx(law[code], abs=5e-4)
        assert reading["f_mhz"] == pytest.approx(law[code], abs=5e-4)
        assert reading["duty_pct"] == pytest.approx(40.0, abs=0.1)
        assert reading["power_mw"] == pytest.approx(3.0, rel=1e-6)
    steps = dco.sweep_steps([{code: reading["f_tap_mhz"] for code, reading in readings.items()}])
    assert steps["largest"] == pytest.approx(0.15, abs=1e-3)
    assert steps["least"] == pytest.approx(0.15, abs=1e-3)
    assert steps["mean"] == pytest.approx(0.15, abs=5e-4)


def test_read_windows_refuses_a_missing_or_garbled_file(tmp_path):
    windows = stepped_file(tmp_path / "sweep.dat", [600.0, 600.15, 600.3])
    with pytest.raises(dco.spicerun.SimulationError):
        dco.read_windows(tmp_path / "none.dat", windows)
    (tmp_path / "garbled.dat").write_text("1e-9 0.1 0.2 0.3 0.4\n2e-9 0.1 oops 0.3 0.4\n")
    with pytest.raises(ValueError):
        dco.read_windows(tmp_path / "garbled.dat", windows)
    (tmp_path / "narrow.dat").write_text("1e-9 0.1 0.2 0.3\n2e-9 0.1 0.2 0.3\n")
    with pytest.raises(dco.spicerun.SimulationError):
        dco.read_windows(tmp_path / "narrow.dat", windows)

    # a file that ends early leaves the last window without its periods
    lines = (tmp_path / "sweep.dat").read_text().splitlines()
    (tmp_path / "short.dat").write_text("\n".join(lines[:len(lines) * 2 // 3]) + "\n")
    waves = dco.read_windows(tmp_path / "short.dat", windows)
    with pytest.raises(ValueError):
        dco.read_held(waves[-1], *windows[-1], 1.2)


def linear_bank(codes, first, step, offsets=None):
    return {code: first + step * code + (offsets or {}).get(code, 0.0) for code in codes}


def known_table(trk_offsets=(None, None)):
    sweeps = [linear_bank(dco.TRK_CODES, 595.0, 0.15, offsets) for offsets in trk_offsets]
    fresh = linear_bank((0, 31, 32, 63), 595.0, 0.15)
    return sweeps, fresh


def test_stepped_figures_of_a_known_table():
    sweeps, fresh = known_table()
    figures = dco.stepped_figures(sweeps, sweeps, fresh, 462.0, 462.0)
    assert figures["trk_step_khz"] == pytest.approx(150.0)
    assert figures["trk_step_min_khz"] == pytest.approx(150.0)
    assert figures["trk_mean_khz"] == pytest.approx(150.0)
    assert figures["trk_step_spread_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["running_fresh_trk_steps"] == pytest.approx(0.0, abs=1e-9)
    assert figures["pvt_running_fresh_trk_steps"] == pytest.approx(0.0, abs=1e-9)


def test_a_history_offset_fails_the_running_fresh_figure():
    # trk 32 and 63 read 60 and 30 kHz high going up, as a floating plate would leave them
    sweeps, fresh = known_table(trk_offsets=({32: 0.06, 63: 0.03}, None))
    figures = dco.stepped_figures(sweeps, sweeps, fresh, 462.0, 462.045)
    assert figures["running_fresh_trk_steps"] == pytest.approx(0.4, rel=0.01)
    assert figures["running_fresh_trk_steps"] > 0.25
    assert figures["running_fresh_code"] == 32
    assert figures["pvt_running_fresh_trk_steps"] == pytest.approx(0.3, rel=0.01)
    # the up sweep's steps about trk 32 are 1.4 and 0.6 of the mean
    assert figures["trk_step_spread_lsb"] == pytest.approx(0.4, rel=0.02)
    assert figures["trk_step_khz"] == pytest.approx(210.0)
    assert figures["trk_step_min_khz"] == pytest.approx(90.0)


@pytest.mark.parametrize("swap", [False, True])
def test_running_fresh_picks_the_worst_in_either_order(swap):
    # 0.4 TRK steps below fresh at trk 31 going up, and 0.6 at trk 32 going down, then the sizes swapped
    small, large = (-0.06, -0.09) if not swap else (-0.09, -0.06)
    sweeps, fresh = known_table(trk_offsets=({31: small}, {32: large}))
    worst = dco.running_fresh({"trk": sweeps}, {"trk": fresh}, 0.15)
    assert worst == pytest.approx((0.6, 32, "trk") if not swap else (0.6, 31, "trk"))
    assert dco.running_fresh({"trk": sweeps[::-1]}, {"trk": fresh}, 0.15) == pytest.approx(worst)


def test_running_fresh_reads_partial_maps_and_refuses_gaps_and_garbage():
    sweeps, fresh = known_table()
    # a carry run's reading holds one code only
    partial = [{32: fresh[32] + 0.03}, {0: fresh[0]}, {31: fresh[31]}, {63: fresh[63]}]
    assert dco.running_fresh({"trk": partial}, {"trk": fresh}, 0.15) == pytest.approx((0.2, 32, "trk"))
    with pytest.raises(ValueError):
        dco.running_fresh({"trk": sweeps}, {"trk": fresh}, 0.0)
    with pytest.raises(ValueError):
        dco.running_fresh({"trk": [{0: 595.0}]}, {"trk": fresh}, 0.15)
    with pytest.raises(ValueError):
        dco.running_fresh({"trk": sweeps}, {"trk": {**fresh, 32: float("nan")}}, 0.15)
    with pytest.raises(ValueError):
        dco.running_fresh({"trk": sweeps}, {"trk": {}}, 0.15)


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_steps_takes_the_worst_direction_in_either_order(order):
    even = linear_bank(dco.TRK_CODES, 595.0, 0.15)
    carry = linear_bank(dco.TRK_CODES, 595.0, 0.15, {code: 0.15 for code in range(32, 64)})
    dip = linear_bank(dco.TRK_CODES, 595.0, 0.15, {code: -0.21 for code in range(16, 64)})
    steps = dco.sweep_steps([carry, dip][::order])
    assert steps["largest"] == pytest.approx(0.30)
    assert steps["least"] == pytest.approx(-0.06)
    mean_dip = (0.15 * 63 - 0.21) / 63
    assert steps["spread"] == pytest.approx((mean_dip + 0.06) / mean_dip)
    assert steps["mean"] == pytest.approx((0.15 * 64 / 63 + mean_dip) / 2)
    assert dco.sweep_steps([even, even])["spread"] == pytest.approx(0.0, abs=1e-9)


def test_a_sweep_holds_its_first_code_for_the_lead():
    changes, stop = dco.sweep_changes("trk", (0, 1, 2), (21, 16, 32))
    assert [time for time, _ in changes] == pytest.approx([0.0, dco.LEAD, dco.LEAD + dco.HOLD])
    assert [codes for _, codes in changes] == [(21, 16, 0), (21, 16, 1), (21, 16, 2)]
    assert stop == pytest.approx(dco.LEAD + 2 * dco.HOLD)
    changes, _ = dco.sweep_changes("acq", (31, 30), (21, 16, 32))
    assert [codes for _, codes in changes] == [(21, 31, 32), (21, 30, 32)]


def test_bank_comparison_holds_each_running_code_to_its_settled_fresh_start(monkeypatch):
    def sweep(folder, tag, bank, order, fixed):
        # the sweep's first code reads at its lead, the others 30 kHz high, as if stepped
        return [{"trk": code, "f_tap_mhz": 595.0 + 0.15 * code + (0.0 if index == 0 else 0.03)}
                for index, code in enumerate(order)]

    def carry(folder, bank, top, fixed):
        return {31: 595.0 + 0.15 * 31, 32: 595.0 + 0.15 * 32}, [{32: 595.0 + 0.15 * 32 - 0.06}]

    monkeypatch.setattr(dco, "stepped_sweep", sweep)
    monkeypatch.setattr(dco, "carry_runs", carry)
    with ThreadPoolExecutor(max_workers=1) as pool:
        sweeps, running, fresh = dco.bank_comparison("trk", 6, (21, 16, 32), None, pool)
    assert [row["trk"] for row in sweeps[0]] == list(range(64)) == [row["trk"] for row in sweeps[1]]
    assert fresh == pytest.approx({0: 595.0, 63: 595.0 + 0.15 * 63, 31: 595.0 + 0.15 * 31, 32: 595.0 + 0.15 * 32})
    # the up sweep's lead is no running reading of code 0, nor the down sweep's of code 63
    assert 0 not in running[0] and 63 not in running[1]
    assert dco.running_fresh({"trk": running}, {"trk": fresh}, 0.15) == pytest.approx((0.4, 32, "trk"))


def test_code_bits_step_through_100_ohm_with_50_ps_edges(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    lines = dco.code_sources([(0.0, (21, 16, 1)), (20e-9, (21, 16, 2))])
    assert "vtrk0 trk0_src 0 pwl(0 1.2 2e-08 1.2 2.005e-08 0)" in lines
    assert "vtrk1 trk1_src 0 pwl(0 0 2e-08 0 2.005e-08 1.2)" in lines
    assert "vtrk2 trk2_src 0 pwl(0 0)" in lines
    assert "rtrk0 trk0_src trk0 100" in lines
    with pytest.raises(ValueError):
        dco.code_sources([(1e-9, (21, 16, 1))])
    with pytest.raises(ValueError):
        dco.code_sources([(0.0, (21, 16, 1)), (20e-12, (21, 16, 2))])


def test_decks_run_at_the_loop_step_on_the_package_supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    step = "3.3333e-11"
    stepped = dco.stepped_deck([(0.0, (21, 16, 0)), (20e-9, (21, 16, 1))], 40e-9,
                               [(12.5e-9, 20e-9), (32.5e-9, 40e-9)], "sweep.dat").splitlines()
    assert f"tran {step} 4e-08 0 {step}" in stepped
    assert not any(line.startswith("stop") for line in stepped)
    batch = dco.batch_deck([((21, 16, 0), 10e-9, dco.LOOP_STEP, "a.dat", (4, 200, 50, 2))]).splitlines()
    assert f"tran {step} 1e-08 0 {step}" in batch
    assert "rpkg_dco pad_dco vdd_dco 0.5" in batch
    assert "lpkg_dco pad_dco bond_dco 1n" in stepped and "rpkg_dco bond_dco vdd_dco 0.5" in stepped
    for deck in (stepped, batch):
        assert "xdecap_dco vdd_dco 0 cap_cmim w=25.8u l=25.8u m=100" in deck
        assert not any(line.startswith("vdco vdd_dco") for line in deck)
    with pytest.raises(ValueError):
        dco.window_lines(40e-9, [(12.5e-9, 20e-9), (19e-9, 25e-9)], "x.dat")
    with pytest.raises(ValueError):
        dco.window_lines(40e-9, [(32.5e-9, 41e-9)], "x.dat")


def test_code_search_runs_at_the_loop_step(monkeypatch, tmp_path):
    steps = []

    def fake_measure(codes_list, folder, tag, skip, periods, maxstep=None, **sizing):
        steps.append(maxstep)
        return [{"pvt": p, "acq": a, "trk": t, "f_tap_mhz": 500.0 + p} for p, a, t in codes_list]

    monkeypatch.setattr(dco_codes.dco, "measure", fake_measure)
    search = dco_codes.Search(tmp_path, 4, 2)
    assert search.measure([(12, 16, 32), (24, 16, 32)]) == [512.0, 524.0]
    assert steps == [dco.LOOP_STEP] and dco.LOOP_STEP == pytest.approx(1 / (600e6 * 50))


@pytest.mark.parametrize("windows", [[(12.5e-9, 20e-9), (32.5e-9, 40e-9)], [(32.5e-9, 40e-9)]])
def test_a_stepped_run_writes_only_its_windows(tmp_path, windows):
    # ckv and the tap as 1 GHz clocks in ngspice itself, read through the stepped deck's control lines
    body = ["* windows", "vdco vdd_dco 0 1.2", "rload vdd_dco 0 1k",
            "vckv ckv 0 pulse(0 1.2 0.3n 100p 100p 0.3n 1n)", "rckv ckv 0 1k",
            ".subckt taps vss", "vp p vss pulse(0 1.2 0.5n 400p 400p 0.1n 1n)", "vn n vss 0.6", ".ends",
            "xdco 0 taps", ".control", *dco.window_lines(40e-9, windows, "windows.dat"), "quit", ".endc", ".end"]
    (tmp_path / "windows.cir").write_text("\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", "windows.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    data = np.loadtxt(tmp_path / "windows.dat")
    assert np.all(np.diff(data[:, 0]) > 0)
    near = [(data[:, 0] > start - 2 * dco.LOOP_STEP) & (data[:, 0] < stop + 2 * dco.LOOP_STEP)
            for start, stop in windows]
    assert np.all(np.any(near, axis=0))
    assert data[0, 0] < windows[0][0] and data[-1, 0] == pytest.approx(40e-9)
    for wave, (start, stop) in zip(dco.read_windows(tmp_path / "windows.dat", windows), windows):
        assert wave[0][0] < start and wave[0][-1] >= stop
        reading = dco.read_held(wave, start, stop, 1.2)
        assert reading["f_tap_mhz"] == pytest.approx(1000.0, rel=1e-4)
        assert reading["f_mhz"] == pytest.approx(1000.0, rel=1e-4)
        assert reading["power_mw"] == pytest.approx(1.44, rel=1e-3)
        assert reading["duty_pct"] == pytest.approx(40.0, abs=0.5)


def test_code_search_takes_its_code_and_table_on_a_running_ring(monkeypatch, tmp_path):
    def law(pvt, acq, trk):
        return 300.0 + 12.0 * pvt + 1.2 * acq + 0.15 * trk

    def fake_measure(codes_list, folder, tag, skip, periods, maxstep=None, **sizing):
        # fresh starts read 0.8 MHz low, as a ring still speeding up does
        return [{"pvt": p, "acq": a, "trk": t, "f_tap_mhz": law(p, a, t) - 0.8} for p, a, t in codes_list]

    steps = []

    def fake_stepped(folder, tag, changes, windows, tstop):
        steps.append(changes)
        return [{"f_tap_mhz": law(*codes)} for _, codes in changes]

    monkeypatch.setattr(dco_codes.dco, "measure", fake_measure)
    monkeypatch.setattr(dco_codes.dco, "run_stepped", fake_stepped)
    found = dco_codes.find_codes(600.0, tmp_path)
    assert found["f_mhz"] == pytest.approx(law(found["pvt"], found["acq"], found["trk"]))
    assert found["trk_table_mhz"][32] == pytest.approx(law(found["pvt"], found["acq"], 32))
    assert found["trk_gain_khz"] == pytest.approx(150.0)
    (changes,) = steps
    assert changes[0][1] == (found["pvt"], found["acq"], found["trk"]) and changes[1][0] == pytest.approx(dco.LEAD)
