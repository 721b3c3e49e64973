import csv
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import make_cases  # noqa: E402
from model.loop import Dco, Reference, Tdc, lock_time, phase_error  # noqa: E402
from model.noise import PeriodNoise  # noqa: E402
from model.tables import CornerTable  # noqa: E402

ACQ_SWEEP = (0, 1, 7, 8, 15, 16, 30, 31)
TRK_SWEEP = (0, 1, 7, 8, 15, 16, 31, 32, 62, 63)
TRIM_STEPS_PS = [103.4, 124.3, 147.7, 168.8, 85.3, 102.5, 121.6, 138.9,
                 80.0, 96.1, 114.0, 130.2, 73.4, 88.1, 104.4, 119.2]


def true_period(pvt, acq, trk):
    """Periods linear in the switched capacitance, with a span that grows with the band."""
    slow = 1 / (300e6 + 25e6 * pvt)
    span = 0.12 * slow
    return slow - span * (0.8 * acq / 31 + 0.2 * trk / 63)


def binary_share(code, weights):
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1) / sum(weights)


def uneven_period(pvt, acq, trk):
    """Periods of banks whose carries into bit 2 step unevenly, still linear in the capacitance."""
    slow = 1 / (300e6 + 25e6 * pvt)
    span = 0.12 * slow
    return slow - span * (0.8 * binary_share(acq, (1, 2, 4.6, 8, 16))
                          + 0.2 * binary_share(trk, (1.1, 1.8, 4.5, 8, 16, 32)))


def write_points(path, extra=(), skip=(), sweeps=(ACQ_SWEEP, TRK_SWEEP), period=true_period):
    rows = [("cal", 0, 0, 0), ("cal", 31, 31, 63)]
    rows += [("band", p, 0, 0) for p in range(32)] + [("band", p, 31, 63) for p in range(32)]
    rows += [("acq", 21, code, 32) for code in sweeps[0]] + [("trk", 21, 16, code) for code in sweeps[1]]
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "pvt", "acq", "trk", "f_mhz", "f_tap_mhz", "duty_pct", "power_mw"])
        for row in rows:
            if row in skip:
                continue
            frequency = 1e-6 / period(*row[1:]) + dict(extra).get(row, 0.0)
            writer.writerow([*row, frequency, frequency, 50.0, 2.0])


def points_in_memory(path):
    """The rows of a points file as the dco bench holds them: codes as integers, the tap in MHz."""
    with open(path, newline="") as handle:
        return [dict(row, pvt=int(row["pvt"]), acq=int(row["acq"]), trk=int(row["trk"]),
                     f_tap_mhz=float(row["f_tap_mhz"])) for row in csv.DictReader(handle)]


def write_trim(path, rows=None):
    with open(path, "w") as handle:
        handle.write("cs,va,step_ps,window_ns\n")
        for code, step in enumerate(TRIM_STEPS_PS if rows is None else rows):
            handle.write(f"{code >> 2},{code & 3},{step},{step * 0.033:.4f}\n")


LOG = ("tdc tt: step_ps=118.36, span_steps=9.74, trim_cs=2, trim_va=2, window_ns=3.673, "
       "smp_delay_ns=4.751, gated_current_ua=118.38\n")


@pytest.fixture
def table(tmp_path):
    write_points(tmp_path / "dco.csv")
    write_trim(tmp_path / "tdc.csv")
    (tmp_path / "tdc.log").write_text(LOG)
    data = make_cases.build("tt", tmp_path / "dco.csv", tmp_path / "tdc.csv", tmp_path / "tdc.log")
    return CornerTable(json.loads(json.dumps(data)))


# tables

def test_fit_recovers_a_linear_bank_in_every_band(table):
    for codes in [(3, 20, 40), (21, 5, 60), (30, 31, 0), (0, 0, 63)]:
        assert table.period(*codes) == pytest.approx(true_period(*codes), rel=1e-9)
    assert table.corner == "tt"
    assert table.smp_delay == pytest.approx(4.751e-9)
    assert table.step(2, 2) == pytest.approx(114.0e-12)


def test_sweeps_of_every_code_fit_an_uneven_bank_exactly(tmp_path):
    write_points(tmp_path / "all.csv", sweeps=(range(32), range(64)), period=uneven_period)
    fit = make_cases.fit_dco(make_cases.read_dco_points(tmp_path / "all.csv"))
    assert fit["fit_error_khz"] < 0.01
    write_points(tmp_path / "sparse.csv", period=uneven_period)
    sparse = make_cases.fit_dco(make_cases.read_dco_points(tmp_path / "sparse.csv"))
    for pvt, acq, trk in [(21, 4, 32), (9, 3, 36), (30, 28, 35)]:
        true = 1 / uneven_period(pvt, acq, trk)
        assert make_cases.dco_frequency(fit, pvt, acq, trk) == pytest.approx(true, rel=1e-8)
        # the sparse sweeps interpolate across the heavy carries into bit 2
        assert abs(make_cases.dco_frequency(sparse, pvt, acq, trk) - true) > 100e3


@pytest.mark.parametrize("first, second", [(50e3, -80e3), (-80e3, 50e3)])
def test_fit_error_is_the_worst_point_in_either_order(tmp_path, first, second):
    write_points(tmp_path / "dco.csv")
    fit = make_cases.fit_dco(make_cases.read_dco_points(tmp_path / "dco.csv"))
    points = [("trk", 21, 16, 40, 1 / true_period(21, 16, 40) + first),
              ("acq", 3, 20, 32, 1 / true_period(3, 20, 32) + second),
              ("cal", 31, 31, 63, 1 / true_period(31, 31, 63) + 500e3)]
    error = make_cases.fit_error(fit, points)
    assert error["fit_error_khz"] == pytest.approx(80.0, abs=1e-3)
    assert error["fit_error_point"]["run"] == ("acq" if abs(second) > abs(first) else "trk")
    with pytest.raises(make_cases.TableError):
        make_cases.fit_error(fit, points[2:])


def test_gains_scale_each_bank_about_its_mid_code(table):
    acq_step = table.period(9, 17, 32) - table.period(9, 16, 32)
    trk_step = table.period(9, 16, 33) - table.period(9, 16, 32)
    assert table.period(9, 17, 32, acq_gain=1.25) - table.period(9, 16, 32) == pytest.approx(1.25 * acq_step)
    assert table.period(9, 16, 33, trk_gain=0.75) - table.period(9, 16, 32) == pytest.approx(0.75 * trk_step)
    assert table.period(9, 16, 32, 0.75, 1.25) == pytest.approx(table.period(9, 16, 32))
    assert table.frequency(9, 31, 63) > table.frequency(9, 0, 0)


def test_figures_are_read_from_either_log_format(tmp_path):
    (tmp_path / "a.log").write_text(LOG)
    (tmp_path / "b.log").write_text("smp_delay_ns = 4.8\n")
    assert make_cases.read_figure(tmp_path / "a.log", "smp_delay_ns") == 4.751
    assert make_cases.read_figure(tmp_path / "a.log", "step_ps") == 118.36
    assert make_cases.read_figure(tmp_path / "b.log", "smp_delay_ns") == 4.8


@pytest.mark.parametrize("damage", ["band", "column", "number", "trim", "twice", "figure", "smp"])
def test_missing_or_garbled_inputs_fail(tmp_path, damage):
    write_points(tmp_path / "dco.csv", skip=[("band", 7, 31, 63)] if damage == "band" else ())
    write_trim(tmp_path / "tdc.csv", TRIM_STEPS_PS[:15] if damage == "trim" else None)
    log = LOG
    if damage == "column":
        (tmp_path / "dco.csv").write_text((tmp_path / "dco.csv").read_text().replace("f_tap_mhz", "f_other"))
    if damage == "number":
        (tmp_path / "dco.csv").write_text((tmp_path / "dco.csv").read_text().replace(",2.0\n", ",2.0\nacq,21,3,32,nan,x,50,2\n", 1))
    if damage == "twice":
        with open(tmp_path / "tdc.csv", "a") as handle:
            handle.write("3,3,119.2,3.93\n")
    if damage == "figure":
        log = log.replace("smp_delay_ns", "smp_ns")
    if damage == "smp":
        log = log.replace("smp_delay_ns=4.751", "smp_delay_ns=2.0")
    (tmp_path / "tdc.log").write_text(log)
    with pytest.raises(make_cases.TableError):
        make_cases.build("tt", tmp_path / "dco.csv", tmp_path / "tdc.csv", tmp_path / "tdc.log")


def test_points_in_memory_give_the_table_of_the_csv(tmp_path):
    write_points(tmp_path / "dco.csv")
    memory = points_in_memory(tmp_path / "dco.csv")
    assert make_cases.dco_points(memory) == make_cases.read_dco_points(tmp_path / "dco.csv")
    write_trim(tmp_path / "tdc.csv")
    codes = make_cases.read_tdc_codes(tmp_path / "tdc.csv")
    table = make_cases.corner_table("tt", make_cases.dco_points(memory), codes, (2, 2), 4.751, source="decks")
    assert "from decks at corner tt" in table["generated"]
    assert CornerTable(table).step(2, 2) == pytest.approx(114.0e-12)
    with pytest.raises(make_cases.TableError):
        make_cases.dco_points([dict(memory[0], f_tap_mhz=float("nan"))])
    with pytest.raises(make_cases.TableError):
        make_cases.dco_points([])
    with pytest.raises(make_cases.TableError):
        make_cases.corner_table("tt", make_cases.dco_points(memory), codes, (2, 2), 2.0)


def test_bench_points_file_reads_back_as_the_same_points(tmp_path):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    import dco

    write_points(tmp_path / "dco.csv")
    rows = points_in_memory(tmp_path / "dco.csv")
    # the model bench's writer, then the generator's reader: the same points, in the same order
    dco.write_points(tmp_path / "bench.csv", rows)
    assert make_cases.read_dco_points(tmp_path / "bench.csv") == make_cases.dco_points(rows)
    # a frequency lost on the way is refused
    text = (tmp_path / "bench.csv").read_text().splitlines()
    fields = text[5].split(",")
    fields[5] = ""
    (tmp_path / "garbled.csv").write_text("\n".join(text[:5] + [",".join(fields)] + text[6:]) + "\n")
    with pytest.raises(make_cases.TableError):
        make_cases.read_dco_points(tmp_path / "garbled.csv")


def test_generator_writes_the_corner_file(tmp_path):
    write_points(tmp_path / "dco.csv")
    write_trim(tmp_path / "tdc.csv")
    (tmp_path / "tdc.log").write_text(LOG)
    out = tmp_path / "corner_ss.json"
    args = ["--corner", "ss_1v14_125c", "--dco", str(tmp_path / "dco.csv"), "--tdc", str(tmp_path / "tdc.csv"),
            "--tdc-log", str(tmp_path / "tdc.log"), "--out", str(out)]
    assert make_cases.main(args) == 0
    data = json.loads(out.read_text())
    assert "make_cases.py" in data["generated"] and "ss_1v14_125c" in data["generated"]
    (tmp_path / "tdc.log").write_text("")
    assert make_cases.main(args) == 1


# DCO

def test_dco_edges_follow_the_table_period(table):
    dco = Dco(table)
    period = table.period(16, 16, 32)
    dco.enable(10e-9)
    edges = dco.rising_edges(0, 100e-9)
    assert edges[0] == pytest.approx(10e-9 + period)
    assert np.allclose(np.diff(edges), period, rtol=0, atol=1e-18)
    assert dco.frequency(50e-9, 90e-9) == pytest.approx(1 / period)
    assert dco.level(10e-9 + period * 1.25) == 1
    assert dco.level(10e-9 + period * 1.75) == 0


def test_a_start_delay_moves_every_edge_by_itself(table):
    plain, late = Dco(table), Dco(table, start_delay=37e-12)
    for dco in (plain, late):
        dco.enable(10e-9)
    assert late.rising_edges(0, 100e-9) == pytest.approx(plain.rising_edges(0, 100e-9) + 37e-12, abs=1e-18)
    with pytest.raises(ValueError):
        Dco(table, start_delay=-1e-12)


def test_a_code_change_keeps_the_phase_and_takes_the_new_period(table):
    dco = Dco(table)
    dco.enable(0.0)
    before = dco.phase(40.1e-9)
    dco.set_codes(40.1e-9, (17, 16, 32))
    assert dco.phase(40.1e-9) == pytest.approx(before)
    edges = dco.rising_edges(45e-9, 80e-9)
    assert np.diff(edges) == pytest.approx(table.period(17, 16, 32))
    assert dco.frequency(10e-9, 30e-9) == pytest.approx(table.frequency(16, 16, 32))


def test_scale_gain_and_drift_move_the_frequency(table):
    scaled = Dco(table, frequency_scale=1.1, trk_gain=2.0, drift=lambda t: 0.01)
    scaled.codes = (16, 16, 40)
    plain = Dco(table)
    plain.codes = (16, 16, 40)
    doubled = table.period(16, 16, 32) + 2 * (table.period(16, 16, 40) - table.period(16, 16, 32))
    assert scaled.period_at(0.0) == pytest.approx(doubled / 1.1 / 1.01)
    assert plain.period_at(0.0) == pytest.approx(table.period(16, 16, 40))


def test_a_stopped_dco_is_low_and_has_no_edges(table):
    dco = Dco(table)
    dco.enable(0.0)
    period = table.period(16, 16, 32)
    dco.disable(20 * period + 0.2 * period)
    assert dco.level(30 * period) == 0
    assert dco.rising_edges(21 * period, 60 * period).size == 0
    assert dco.time_of(40.0) == math.inf


def test_period_jitter_is_seeded_and_of_the_set_size(table):
    edges = []
    for seed in (3, 3, 4):
        dco = Dco(table, jitter=1e-12, seed=seed)
        dco.enable(0.0)
        edges.append(dco.rising_edges(0, 20e-6))
    periods = np.diff(edges[0])
    assert np.std(periods) == pytest.approx(1e-12, rel=0.05)
    assert np.mean(periods) == pytest.approx(table.period(16, 16, 32), abs=4e-14)
    assert np.array_equal(edges[0], edges[1])
    assert not np.array_equal(edges[0], edges[2])
    dco = Dco(table, jitter=1e-12, seed=3)
    dco.enable(0.0)
    t = edges[0][100] + 0.3e-9
    assert dco.time_of(dco.phase(t)) == pytest.approx(t, abs=1e-16)



def test_period_noise_moves_each_edge_by_its_lag(table):
    dco = Dco(table, noise=PeriodNoise(white=1e-12, flicker=1e-12, period=table.period(16, 16, 32), seed=6))
    clean = Dco(table)
    for ring in (dco, clean):
        ring.enable(0.0)
    edges, ideal = dco.rising_edges(0, 20e-6), clean.rising_edges(0, 20e-6)
    first = round(dco.phase(edges[0]))
    lags = np.array([dco.lag(first + n) for n in range(edges.size)])
    assert edges.size == ideal.size
    assert edges - ideal == pytest.approx(lags - dco.lag(0.5), abs=1e-18)
    assert np.std(np.diff(edges)) == pytest.approx(1e-12, rel=0.05)
    assert clean.lag(1000.0) == 0.0

# TDC

def decode(word):
    """Edge position and period as rtl/tdc_decode.sv reports them."""
    level = [(word >> k & 1) ^ (k % 2 == 0) for k in range(30)]
    rising = [k for k in range(29) if level[k] and not level[k + 1]]
    return rising[0] + 1, rising[1] - rising[0] if len(rising) > 1 else None


@pytest.mark.parametrize("delay_steps, position", [(3.5, 3), (3.02, 3), (10.2, 10)])
def test_tdc_word_gives_the_steps_from_the_last_rising_edge(table, delay_steps, position):
    dco, tdc = Dco(table), Tdc(table)
    period = table.period(16, 16, 32)
    step = tdc.step(2, 2)
    dco.enable(0.0)
    edge = dco.rising_edges(30e-9, 40e-9)[0]
    found, measured = decode(tdc.word(dco, edge + delay_steps * step, 2, 2))
    assert found == position
    assert measured in (math.floor(period / step), math.ceil(period / step))


def test_tdc_misses_an_edge_within_one_step_of_the_freeze(table):
    dco, tdc = Dco(table), Tdc(table)
    step, period = tdc.step(2, 2), table.period(16, 16, 32)
    dco.enable(0.0)
    edge = dco.rising_edges(30e-9, 40e-9)[0]
    found, _ = decode(tdc.word(dco, edge + 0.4 * step, 2, 2))
    assert found == math.floor(0.4 + period / step)


def test_tdc_word_of_a_stopped_dco_has_no_edge(table):
    assert Tdc(table).word(Dco(table), 50e-9, 2, 2) == 0x15555555


def test_step_scale_moves_step_window_and_smp(table):
    tdc = Tdc(table, step_scale=1.2)
    assert tdc.step(1, 1) == pytest.approx(1.2 * table.step(1, 1))
    assert tdc.window(1, 1) == pytest.approx(1.2 * table.window(1, 1))
    assert Tdc(table).smp(2, 2) == pytest.approx(table.smp_delay)
    assert tdc.smp(2, 2) - Tdc(table).smp(2, 2) == pytest.approx(0.2 * table.window(2, 2))


# reference

def test_reference_stops_and_returns_on_its_grid():
    reference = Reference(stop=100e-9, resume=165e-9)
    times = [reference.rise(n) for n in range(12) if reference.running(n)]
    assert times[:4] == pytest.approx([20e-9, 40e-9, 60e-9, 80e-9])
    assert times[4] == pytest.approx(180e-9)
    assert reference.next_index(4) == 8
    modulated = Reference(modulation=lambda t: 1e-9 if t > 50e-9 else 0.0)
    assert modulated.rise(1) == pytest.approx(40e-9)
    assert modulated.rise(2) == pytest.approx(61e-9)
    with pytest.raises(ValueError):
        Reference(stop=100e-9)
    with pytest.raises(ValueError):
        Reference(stop=100e-9, resume=90e-9)


# lock time

def records(errors, fcw=12.0):
    return [(n, 20e-9 * (n + 1), n * fcw + 0.3 + e * fcw * 50e6) for n, e in enumerate(errors)]


def test_lock_time_is_the_edge_after_the_last_excursion():
    step = 110e-12
    errors = np.zeros(300)
    errors[:100] = 3 * step
    assert lock_time(records(errors), 12.0, step, 0.0) == pytest.approx(20e-9 * 101)
    assert lock_time(records(errors), 12.0, step, 1e-9) == pytest.approx(20e-9 * 101 - 1e-9)
    assert lock_time(records(np.zeros(300)), 12.0, step, 0.0) == pytest.approx(20e-9)


@pytest.mark.parametrize("first, second", [(1.5, 3.0), (3.0, 1.5)])
def test_lock_time_takes_the_later_of_two_excursions(first, second):
    step = 110e-12
    errors = np.zeros(300)
    errors[50], errors[80] = first * step, -second * step
    assert lock_time(records(errors), 12.0, step, 0.0) == pytest.approx(20e-9 * 82)


def test_lock_time_of_a_drifting_phase_is_none():
    step = 110e-12
    errors = np.arange(300) * step * 0.5
    assert lock_time(records(errors), 12.0, step, 0.0) is None


def test_phase_error_is_in_time_and_relative_to_the_last_cycles():
    error = phase_error(records(np.full(100, 50e-12)), 12.0)
    assert np.allclose(error, 0.0, atol=1e-18)
    ramp = records(np.zeros(100), fcw=12.001)
    error = phase_error(ramp, 12.0)
    assert error[0] - error[-1] == pytest.approx(-99 * 0.001 / (12 * 50e6))


def test_phase_error_refuses_missing_phases():
    broken = records(np.zeros(100))
    broken[40] = (40, 820e-9, float("nan"))
    with pytest.raises(ValueError):
        phase_error(broken, 12.0)
    with pytest.raises(ValueError):
        phase_error(records(np.zeros(10)), 12.0)
