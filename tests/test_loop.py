import os
import shlex
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import cosim  # noqa: E402
import dco_codes  # noqa: E402
import loop  # noqa: E402
import loop_measure  # noqa: E402
import spicerun  # noqa: E402
import step_model_runner  # noqa: E402
from model.tables import CornerTable  # noqa: E402

TABLE = {"trk_table_mhz": {0: 594.0, 16: 597.2, 32: 600.4, 48: 603.6, 63: 606.6}}


def test_trk_for_a_linear_table():
    assert loop.trk_for(TABLE, 600e6) == pytest.approx(30.0)
    assert loop.trk_for(TABLE, 596.875e6) == pytest.approx(14.375)


def test_trk_for_refuses_out_of_range_and_falling_tables():
    with pytest.raises(spicerun.SimulationError):
        loop.trk_for(TABLE, 610e6)
    falling = {"trk_table_mhz": {0: 600.0, 32: 599.0, 63: 601.0}}
    with pytest.raises(spicerun.SimulationError):
        loop.trk_for(falling, 600.5e6)


def test_dco_table_matches_the_measured_codes():
    table = loop.dco_table(TABLE)
    assert len(table) == 64
    assert table[32] == pytest.approx(600.4e6)
    assert table[8] == pytest.approx(595.6e6)


def test_regt_is_reference_over_gain():
    assert loop.regt_of(200.0) == 250.0
    assert loop.regt_of(125.0) == 400.0


def records_and_edges(advances, period=1 / 600e6):
    """Trace records whose R_V advances as given, with ckv edges at 600 MHz and cks 1.7 ns before ckr."""
    ckv = np.arange(0, 20e-9 * (len(advances) + 2), period)
    records, cks, r_v = [], [], 7
    for n, advance in enumerate([0] + advances):
        ckr = 28e-9 + 20e-9 * n
        r_v = (r_v + advance) % 256
        records.append(cosim.TraceRecord(n + 1, ckr * 1e9, r_v, 3, 14.6, 0.0, 32, 12.0))
        cks.append(ckr - 1.7e-9)
    return records, np.array(cks), ckv


def test_count_errors_of_a_right_count():
    records, cks, ckv = records_and_edges([12] * 11)
    assert loop.count_errors(records, cks, ckv) == 0


def test_count_errors_catches_a_slip_and_a_double_count():
    advances = [12] * 11
    advances[3], advances[7] = 11, 24
    records, cks, ckv = records_and_edges(advances)
    assert loop.count_errors(records, cks, ckv) == 2


def test_count_errors_needs_enough_cycles():
    records, cks, ckv = records_and_edges([12] * 4)
    with pytest.raises(spicerun.SimulationError):
        loop.count_errors(records, cks, ckv)


def pwl_points(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name))
    values = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time), value) for time, value in zip(values[::2], values[1::2])]


def test_stepped_reference_moves_only_the_later_edges():
    text = loop.stepped_reference(10 / 50e6, 460e-12)
    tops = [time for time, value in pwl_points(text, "vref") if value == "{vdd}"][::2]
    gaps = np.diff(tops)
    shifted = loop.PHASE_EDGE - 1
    assert len(tops) == 10
    assert tops[0] == pytest.approx(loop.FIRST_REFERENCE + 0.5e-9, abs=1e-15)
    assert gaps[shifted] == pytest.approx(20e-9 + 460e-12, abs=1e-15)
    assert np.delete(gaps, shifted) == pytest.approx(20e-9, abs=1e-15)


def test_schedules_of_the_two_runs():
    settling = loop.Schedule(9)
    assert settling.late and settling.step_at is None
    assert settling.locked_from == loop.PHASE_EDGE + 9
    assert list(settling.locked()) == list(range(settling.locked_from, settling.locked_from + loop.SETTLED + 1))
    assert settling.cycles == settling.locked_to + 1
    step = loop.Schedule(after_step=23)
    assert not step.late
    assert list(step.locked()) == [2, 3, 4, 5, 6]
    assert step.step_at == 5 and step.cycles == 28
    for bad in (0, 2.5, "9", True):
        with pytest.raises(ValueError):
            loop.Schedule(bad)
        with pytest.raises(ValueError):
            loop.Schedule(after_step=bad)
    for both in ({}, {"settle": 9, "after_step": 23}):
        with pytest.raises(ValueError):
            loop.Schedule(**both)


def test_cycles_of_the_corner():
    argv = ["--settle", "tt=9,ss_1v14_125c=12,ff_1v26_m40c=10", "--after-step", "tt=23,ss_1v14_125c=21,ff_1v26_m40c=24"]
    assert loop.corner_cycles(argv, "tt") == {"settle": 9, "after_step": 23}
    assert loop.corner_cycles(argv, "ss_1v14_125c") == {"settle": 12, "after_step": 21}
    assert loop.corner_cycles(argv[2:] + argv[:2], "ff_1v26_m40c") == {"settle": 10, "after_step": 24}
    with pytest.raises(ValueError):
        loop.corner_cycles(argv, "nokit_corner")
    with pytest.raises(ValueError):
        loop.corner_cycles(["--settle", "tt=9", "--after-step", "ss_1v14_125c=21"], "tt")
    for bad in ([], argv[:2], ["--settle", "tt=nine", "--after-step", "tt=23"], ["--cycles", "tt=9", "--after-step", "tt=23"],
                ["--settle", "tt9", "--after-step", "tt=23"], ["--settle", "tt=9", "--settle", "tt=9"],
                ["--settle", "tt=9,tt=10", "--after-step", "tt=23"], argv + ["--after-step", "tt=23"]):
        with pytest.raises(ValueError):
            loop.corner_cycles(bad, "tt")


def following_dco(ref, delays, fcw=12):
    """DCO edges spread evenly between reference edges, the fcw-th after edge k delays[k] after it."""
    anchors = np.asarray(ref) + np.asarray(delays)
    dco = [anchors[0] - (anchors[1] - anchors[0]) / fcw * n for n in range(fcw, 0, -1)]
    for start, stop in zip(anchors, anchors[1:]):
        dco += list(start + (stop - start) * np.arange(fcw) / fcw)
    return np.array(dco + [anchors[-1]])


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_of_a_decaying_phase_error(sign):
    step = 100e-12
    ref = loop.FIRST_REFERENCE + np.arange(24) / 50e6
    ref[loop.PHASE_EDGE:] += sign * loop.PHASE_STEPS * step
    # the DCO holds 1 ns after the reference, loses the step at the late edge and 55 % of what is
    # left each cycle
    late = np.arange(24) - loop.PHASE_EDGE
    delays = 1e-9 - np.where(late >= 0, sign * loop.PHASE_STEPS * step * 0.45 ** np.maximum(late, 0), 0.0)
    dco = following_dco(ref, delays)
    locked = list(range(loop.PHASE_EDGE + 8, loop.PHASE_EDGE + 19))
    result = loop.settling(ref, dco, 12, step, locked)
    assert result["phase_step_steps"] == pytest.approx(sign * loop.PHASE_STEPS, abs=0.01)
    # 2, 0.9, 0.41 steps, then 0.18 inside a quarter step
    assert result["settling_cycles"] == 3
    assert result["settle_margin_cycles"] == 5
    assert result["phase_shift_steps"] == pytest.approx(loop.PHASE_STEPS * 0.45 ** 8, abs=1e-3)


def test_settling_that_outlasts_its_cycles_has_a_negative_margin():
    step = 100e-12
    ref = loop.FIRST_REFERENCE + np.arange(24) / 50e6
    ref[loop.PHASE_EDGE:] += loop.PHASE_STEPS * step
    late = np.arange(24) - loop.PHASE_EDGE
    delays = 1e-9 - np.where(late >= 0, loop.PHASE_STEPS * step * 0.8 ** np.maximum(late, 0), 0.0)
    result = loop.settling(ref, following_dco(ref, delays), 12, step, list(range(6, 17)))
    assert result["settle_margin_cycles"] < 0
    assert result["phase_shift_steps"] > 0.1


def test_settling_refuses_a_missing_step_or_broken_edges():
    step = 100e-12
    ref = loop.FIRST_REFERENCE + np.arange(24) / 50e6
    dco = following_dco(ref, np.full(24, 1e-9))
    with pytest.raises(ValueError, match="phase step"):
        loop.settling(ref, dco, 12, step, list(range(12, 23)))
    ref[loop.PHASE_EDGE:] += loop.PHASE_STEPS * step
    with pytest.raises(ValueError):
        loop.settling(ref, dco, 12, step, [12, 13, 15])
    with pytest.raises(ValueError):
        loop.settling(ref, dco, 12, step, list(range(2, 13)))


@pytest.mark.parametrize("regt, lsb", [(300.0, 21), (541.0, 11), (180.0, 32), (100.0, 32)])
def test_fcw_step_stays_inside_half_the_trk_range(regt, lsb):
    step = loop.FCW_FINAL - loop.step_fcw(regt)
    assert step * 256 == lsb
    # the logic restarts at PVT once the step times regT passes 31.5 codes
    assert step * regt < 31.5


def test_fcw_step_needs_a_gain():
    with pytest.raises(ValueError):
        loop.step_fcw(0.0)


@pytest.mark.parametrize("regt, preset, lsb", [(330.5, 38.0, 19), (330.5, 31.0, 14), (208.3, 35.9, 28),
                                               (547.8, 43.4, 11), (547.8, 31.8, 9)])
def test_fcw_step_leaves_trk_above_the_recentring_code(regt, preset, lsb):
    step = loop.FCW_FINAL - loop.step_fcw(regt, preset)
    assert step * 256 == lsb
    # the code overshoots its settled change by a tenth and dithers by one
    assert preset - 1.1 * step * regt - 1 >= loop.RECENTRE_BELOW


def test_fcw_step_needs_room_below_the_preset():
    with pytest.raises(ValueError):
        loop.step_fcw(330.5, 10.0)


def loop_table(**changes):
    import step_model
    data = {"pvt": 21, "acq": 16, "trk_codes": [0, 32, 63], "trk_hz": [595e6, 600e6, 605e6],
            "offset_hz": -0.5e6, "cs": 2, "va": 2, "step_s": 114e-12, "window_s": 3.7e-9,
            "smp_delay_s": 4.8e-9}
    data.update(changes)
    return step_model.LoopTable(data)


def test_step_model_table_follows_trk_with_the_offset():
    table = loop_table()
    table.released = True
    assert 1 / table.period(21, 16, 32) == pytest.approx(599.5e6)
    assert 1 / table.period(21, 16, 16) == pytest.approx(597.0e6)
    assert table.step(2, 2) == 114e-12


def test_step_model_table_refuses_other_codes_after_the_release():
    table = loop_table()
    assert 1 / table.period(16, 16, 32) == pytest.approx(599.5e6)
    table.released = True
    for codes in ((16, 16, 32), (21, 17, 32)):
        with pytest.raises(ValueError):
            table.period(*codes)
    with pytest.raises(ValueError):
        table.step(1, 2)


def test_step_model_table_must_rise():
    with pytest.raises(ValueError):
        loop_table(trk_hz=[600e6, 599e6, 605e6])


# phase error of the step run

DOWN = 19 / 256


def ramped_dco(ref, excess, fcw=12, f_dco=600e6):
    """DCO edges whose phase leads the reference, gaining fcw cycles a cycle, by excess[k] s at ref[k],
    linear between and a cycle beyond either end."""
    phases = fcw * np.arange(len(ref)) + np.asarray(excess) * f_dco
    ref = np.concatenate(([2 * ref[0] - ref[1]], ref, [2 * ref[-1] - ref[-2]]))
    phases = np.concatenate(([2 * phases[0] - phases[1]], phases, [2 * phases[-1] - phases[-2]]))
    return np.interp(np.arange(np.ceil(phases[0]), np.floor(phases[-1]) + 1), phases, ref)


def step_run_clocks(edges, fcw_from=5):
    """ckr k 8 ns after reference edge k, and the FCW that ckr k takes on, the new one from fcw_from."""
    ref = loop.FIRST_REFERENCE + np.arange(edges) / 50e6
    ckr = {cycle: ref[cycle] + 8e-9 for cycle in range(1, edges)}
    fcw = {cycle: 12.0 if cycle < fcw_from else 12.0 - DOWN for cycle in ckr}
    return ref, ckr, fcw


def test_phase_response_of_a_dco_that_holds_its_frequency():
    # the reference loses 19/256 of a cycle a cycle from ckr 5, so the DCO leads by 123.7 ps more at
    # every edge from ckr 6
    schedule = loop.Schedule(after_step=10)
    ref, ckr, fcw = step_run_clocks(schedule.cycles + 1)
    response = loop.phase_response(ref, ramped_dco(ref, np.full(ref.size, 0.4e-9)), ckr, fcw, schedule)
    assert response == pytest.approx(DOWN / 600e6 * np.arange(1, 11), abs=1e-15)
    # the FCW counted a cycle late shifts every value by one cycle's worth
    late = {cycle: value if cycle != 5 else 12.0 for cycle, value in fcw.items()}
    response = loop.phase_response(ref, ramped_dco(ref, np.full(ref.size, 0.4e-9)), ckr, late, schedule)
    assert response == pytest.approx(DOWN / 600e6 * np.arange(0, 10), abs=1e-15)


def test_phase_response_of_a_dco_that_follows_the_new_fcw():
    schedule = loop.Schedule(after_step=10)
    ref, ckr, fcw = step_run_clocks(schedule.cycles + 1)
    # the DCO's edges fall on the reference edges until the step, so that none straddles its change
    excess = -DOWN / 600e6 * np.maximum(np.arange(ref.size) - 5, 0)
    assert loop.phase_response(ref, ramped_dco(ref, excess), ckr, fcw, schedule) == pytest.approx(np.zeros(10),
                                                                                                  abs=1e-15)


def test_phase_response_refuses_missing_cycles():
    schedule = loop.Schedule(after_step=10)
    ref, ckr, fcw = step_run_clocks(schedule.cycles + 1)
    dco = ramped_dco(ref, np.full(ref.size, 0.4e-9))
    for missing in (2, 9, 14):
        with pytest.raises(ValueError):
            loop.phase_response(ref, dco, {c: t for c, t in ckr.items() if c != missing}, fcw, schedule)
        with pytest.raises(ValueError):
            loop.phase_response(ref, dco, ckr, {c: f for c, f in fcw.items() if c != missing}, schedule)
    with pytest.raises(ValueError):
        loop.phase_response(ref, dco[dco < ref[12]], ckr, fcw, schedule)
    with pytest.raises(ValueError):
        loop.phase_response(ref, dco, {c: t + 20e-9 for c, t in ckr.items()}, fcw, schedule)
    with pytest.raises(ValueError):
        loop.phase_response(ref, [], ckr, fcw, schedule)


def test_comparison_of_a_response_that_peaks_after_the_seventh_edge():
    # the transistors' phase error peaks 15 cycles after the step at 1 ns, and the model's departs
    # from it only after the seventh edge, by up to 30 % of that peak at the peak
    schedule = loop.Schedule(after_step=20)
    ref, ckr, fcw = step_run_clocks(schedule.cycles + 1)
    cycles = np.maximum(np.arange(ref.size) - 5, 0)
    shape = 1e-9 * cycles / 15 * np.exp(1 - cycles / 15)
    model_shape = np.where(cycles > 7, 0.7 * shape, shape)
    excess = 0.4e-9 - DOWN / 600e6 * cycles
    transistor = loop.phase_response(ref, ramped_dco(ref, excess + shape), ckr, fcw, schedule)
    model = loop.phase_response(ref, ramped_dco(ref, excess + model_shape), ckr, fcw, schedule)
    assert loop_measure.peak_cycle(transistor) + 1 == 15
    # DCO edges that straddle a change of slope read the phase a fraction of a ps off
    assert transistor[14] == pytest.approx(1e-9, abs=1e-12)
    assert loop_measure.model_error_pct(transistor, model) == pytest.approx(30.0, abs=0.2)
    assert loop_measure.model_error_pct(transistor[:7], model[:7]) < 1.0


def test_start_delay_over_the_locked_cycles():
    schedule = loop.Schedule(after_step=10)
    ref, ckr, _ = step_run_clocks(schedule.cycles + 1)
    # the DCO 300 ps after the reference until ckr 6, and 700 ps from then on, which it must not read
    excess = np.where(np.arange(ref.size) <= 6, 300e-12, 700e-12)
    delay, spread, period = loop.start_delay(ref, ramped_dco(ref, -excess), ckr, schedule)
    assert delay == pytest.approx(300e-12, abs=0.01e-12)
    assert spread == pytest.approx(0.0, abs=0.01e-12)
    assert period == pytest.approx(1 / 600e6, rel=1e-9)
    with pytest.raises(ValueError):
        loop.start_delay(ref, ramped_dco(ref, -excess), {c: t for c, t in ckr.items() if c != 3}, schedule)


def test_in_place_holds_a_whole_code(tmp_path):
    for code in (37.4, 37.0, True):
        with pytest.raises(ValueError):
            loop.in_place(tmp_path, {}, {}, code)
    assert not any(tmp_path.iterdir())


def test_step_model_table_turns_a_scaled_bank_about_the_pivot():
    table = loop_table(trk_pivot=40.0, trk_codes=[0, 32, 48, 63], trk_hz=[595e6, 600e6, 602.5e6, 605e6])
    table.released = True
    assert 1 / table.period(21, 16, 40, trk_gain=0.75) == pytest.approx(600.75e6)
    assert 1 / table.period(21, 16, 32, trk_gain=0.75) == pytest.approx(600.75e6 - 0.75 * 1.25e6)
    assert 1 / table.period(21, 16, 48, trk_gain=1.25) == pytest.approx(600.75e6 + 1.25 * 1.25e6)


# the comparison against models of the wrong loop gain

GAIN_STEP_LSB = 14
GAIN_STARTS = (0, 4, 8, 12)


def configured_after_step(corner):
    configuration = tomllib.loads((ROOT / "signoff" / "adpll.toml").read_text())
    (bench,) = [bench for bench in configuration["bench"] if bench["name"] == "loop"]
    return loop.corner_cycles(shlex.split(bench["command"])[2:], corner)["after_step"]


def gain_case(schedule, start, trk_gain):
    """The step run in the step model on the tt corner table, with the DCO 1.07 MHz below its table as
    in the transistor run, started start sixteenths of a TDC step late and its TRK bank scaled."""
    table = CornerTable.load("tt")
    _, pvt, acq = min((abs(table.frequency(p, a, 32) - 600e6), p, a) for p in range(32) for a in range(32))
    offset = -1.07e6
    trk_mhz = {code: table.frequency(pvt, acq, code) / 1e6 for code in dco_codes.TRK_LIST}
    codes = {"pvt": pvt, "acq": acq, "trk_table_mhz": trk_mhz, "trk_gain_khz": (trk_mhz[48] - trk_mhz[16]) / 32 * 1e3}
    codes["trk_exact"] = loop.trk_for(codes, 600e6 - offset)
    cs, va = table.chosen_trim
    trim = {"cs": cs, "va": va, "step_s": table.step(cs, va), "window_s": table.window(cs, va)}
    data = loop.model_data(codes, trim, offset, table.smp_delay - trim["window_s"], schedule)
    data["preset"]["fcw_final"] = loop.FCW_FINAL - GAIN_STEP_LSB / 256
    data["table"]["trk_pivot"] = codes["trk_exact"]
    return dict(data, dco_delay_s=start * trim["step_s"] / 16, trk_gain=trk_gain)


def gain_response(folder, schedule, start, trk_gain):
    # the cocotb runner refuses to start while pytest's variable names a running test
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    run = step_model_runner.run(folder, gain_case(schedule, start, trk_gain))
    return loop.phase_response(run["reference"], run["dco"], run["ckr"],
                               {ckr: line["fcw"] for ckr, line in run["trace"].items()}, schedule)


def test_models_of_the_wrong_loop_gain_against_the_true_one(tmp_path):
    # The step model itself at four start phases on the tt table, over the tt window of the
    # configuration. The step is 14/256, so that the model at 0.75 of the gain keeps trk above the
    # re-centring code. Against each true run, the true model started a sixteenth of a step later
    # stands for a misread start, and the scaled models start on the true run's phase.
    schedule = loop.Schedule(after_step=configured_after_step("tt"))
    jobs = [(start + shift, gain) for start in GAIN_STARTS for shift, gain in ((0, 1.0), (1, 1.0), (0, 0.75), (0, 1.25))]
    with ProcessPoolExecutor(3) as pool:
        runs = pool.map(gain_response, [tmp_path / f"start{start}_gain{gain}" for start, gain in jobs],
                        [schedule] * len(jobs), *zip(*jobs))
        responses = dict(zip(jobs, runs))
    figures = {(shift, gain): [loop_measure.model_error_pct(responses[(start, 1.0)], responses[(start + shift, gain)])
                               for start in GAIN_STARTS]
               for shift, gain in ((1, 1.0), (0, 0.75), (0, 1.25))}
    assert max(figures[(1, 1.0)]) < 5
    assert min(figures[(0, 0.75)]) > 20
    # A higher gain moves the phase error's shape least: 18.5 to 22.8 % over these start phases, so
    # model_match rejects it only at some of them. It must still stand well clear of the true model.
    assert min(figures[(0, 1.25)]) > 15
    assert max(figures[(0, 1.25)]) > 20
