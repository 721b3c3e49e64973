import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cosim  # noqa: E402
import loop  # noqa: E402
import spicerun  # noqa: E402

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
    step = loop.Schedule()
    assert not step.late
    assert list(step.locked()) == [2, 3, 4, 5, 6]
    assert step.step_at == 5 and step.cycles == 13
    for bad in (0, 2.5, "9", True):
        with pytest.raises(ValueError):
            loop.Schedule(bad)


def test_settle_cycles_of_the_corner():
    argv = ["--settle", "tt=9,ss_1v14_125c=12,ff_1v26_m40c=10"]
    assert loop.settle_cycles(argv, "tt") == 9
    assert loop.settle_cycles(argv, "ss_1v14_125c") == 12
    with pytest.raises(ValueError):
        loop.settle_cycles(argv, "nokit_corner")
    for bad in ([], ["--settle"], ["--settle", "tt=nine"], ["--cycles", "tt=9"], ["--settle", "tt9"]):
        with pytest.raises(ValueError):
            loop.settle_cycles(bad, "tt")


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


def test_step_response_places_the_locked_cycles_by_ckr():
    ref = 2.5e-9 + np.arange(11) / 50e6
    edges, t = [], 0.1e-9
    while t < ref[-1] + 2e-9:
        edges.append(t)
        t += 1 / (600e6 if t < ref[6] else 597e6)
    # ckr k rises 8 ns after reference edge k
    ckr = {cycle: ref[cycle] + 8e-9 for cycle in range(1, 10)}
    response = loop.step_response(ref, np.array(edges), ckr, loop.Schedule())
    assert len(response) == 4
    assert np.diff(response) == pytest.approx([-100e-12] * 3, abs=1e-12)
    del ckr[4]
    with pytest.raises(ValueError):
        loop.step_response(ref, np.array(edges), ckr, loop.Schedule())
