import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
sys.path.insert(0, str(BENCHES))
import fcw_sweep  # noqa: E402
import model_bench  # noqa: E402
import model_measure  # noqa: E402

F_REF = 50e6


def grid(frequency, periods):
    return np.arange(round(periods * F_REF / frequency)) / F_REF + 3e-6


def first_order(frequency, corner=1e6):
    return 1 / (1 + 1j * frequency / corner)


def second_order(frequency, natural=1e6, damping=0.4):
    s = 1j * frequency / natural
    return 1 / (s * s + 2 * damping * s + 1)


def runs_for(response, frequencies, amplitude=300e-12):
    """Sampled reference and DCO delays of a loop with the given response."""
    runs = []
    for frequency in frequencies:
        time = grid(frequency, max(4, math.ceil(10e-6 * frequency)))
        angle = 2 * math.pi * frequency * time
        value = response(frequency)
        runs.append((frequency, time, amplitude * np.sin(angle),
                     amplitude * abs(value) * np.sin(angle + np.angle(value)) + 40e-12))
    return runs


# sine fit

def test_sine_fit_recovers_amplitude_phase_and_sign():
    time = grid(200e3, 5)
    values = 3.0 * np.cos(2 * math.pi * 200e3 * time + math.radians(40)) + 0.7
    assert model_measure.sine_fit(time, values, 200e3) == pytest.approx(3.0 * np.exp(1j * math.radians(40)), rel=1e-9)
    late = np.sin(2 * math.pi * 200e3 * (time - 0.25e-6))
    early = np.sin(2 * math.pi * 200e3 * (time + 0.25e-6))
    reference = model_measure.sine_fit(time, np.sin(2 * math.pi * 200e3 * time), 200e3)
    assert np.angle(model_measure.sine_fit(time, late, 200e3) / reference) == pytest.approx(-math.pi / 10)
    assert np.angle(model_measure.sine_fit(time, early, 200e3) / reference) == pytest.approx(math.pi / 10)


@pytest.mark.parametrize("damage", ["half_period", "nan", "length", "sparse", "frequency", "short"])
def test_sine_fit_refuses_garbled_samples(damage):
    frequency, time = 1e6, grid(1e6, 4)
    values = np.sin(2 * math.pi * frequency * time)
    if damage == "half_period":
        time, values = time[:-25], values[:-25]
    if damage == "nan":
        values[7] = np.nan
    if damage == "length":
        values = values[:-1]
    if damage == "sparse":
        frequency, time = 20e6, grid(20e6, 4)
        values = np.sin(2 * math.pi * frequency * time)
    if damage == "frequency":
        frequency = 0.0
    if damage == "short":
        time, values = time[:2], values[:2]
    with pytest.raises(model_measure.MeasureError):
        model_measure.sine_fit(time, values, frequency)


# transfer, bandwidth and peaking

FREQUENCIES = list(np.geomspace(50e3, 10e6, 16))


@pytest.mark.parametrize("order", [1, -1])
def test_first_order_response_in_either_order(order):
    frequencies, response = model_measure.transfer(runs_for(first_order, FREQUENCIES[::order]))
    assert list(frequencies) == sorted(FREQUENCIES)
    assert response == pytest.approx([first_order(f) for f in frequencies], rel=1e-6, abs=1e-6)
    assert model_measure.bandwidth(frequencies[::order], response[::order]) == pytest.approx(1e6, rel=0.03)
    assert model_measure.peaking(frequencies[::order], response[::order]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_second_order_peak_and_crossing_in_either_order(order):
    damping = 0.4
    frequencies = np.geomspace(50e3, 10e6, 64)[::order]
    response = np.array([second_order(f, damping=damping) for f in frequencies])
    peak = -20 * math.log10(2 * damping * math.sqrt(1 - damping ** 2))
    crossing = 1e6 * math.sqrt(1 - 2 * damping ** 2 + math.sqrt((1 - 2 * damping ** 2) ** 2 + 1))
    assert model_measure.peaking(frequencies, response) == pytest.approx(peak, abs=0.05)
    assert model_measure.bandwidth(frequencies, response) == pytest.approx(crossing, rel=0.01)


def test_levels_are_taken_against_the_lowest_frequency():
    frequencies = [2e6, 100e3, 1e6, 4e6]
    response = [0.5 * first_order(f) for f in frequencies]
    assert model_measure.bandwidth(frequencies, response) == pytest.approx(1e6, rel=0.1)
    doubled = [2 * first_order(f, 2e6) for f in frequencies]
    assert model_measure.bandwidth(frequencies, doubled) == pytest.approx(2e6, rel=0.1)


def test_a_response_that_never_falls_has_no_bandwidth():
    frequencies = [50e3, 500e3, 5e6]
    with pytest.raises(model_measure.MeasureError):
        model_measure.bandwidth(frequencies, [first_order(f, 100e6) for f in frequencies])


@pytest.mark.parametrize("damage", ["nan", "zero", "length", "one"])
def test_garbled_responses_fail(damage):
    frequencies = [50e3, 500e3, 5e6]
    response = [first_order(f) for f in frequencies]
    if damage == "nan":
        response[1] = complex(np.nan, 0)
    if damage == "zero":
        response[0] = 0
    if damage == "length":
        response = response[:2]
    if damage == "one":
        frequencies, response = frequencies[:1], response[:1]
    for measure in (model_measure.bandwidth, model_measure.peaking):
        with pytest.raises(model_measure.MeasureError):
            measure(frequencies, response)


def test_transfer_refuses_a_repeated_frequency_or_no_stimulus():
    runs = runs_for(first_order, [100e3, 100e3, 1e6])
    with pytest.raises(model_measure.MeasureError):
        model_measure.transfer(runs)
    frequency, time, _, dco = runs_for(first_order, [1e6])[0]
    with pytest.raises(model_measure.MeasureError):
        model_measure.transfer([(frequency, time, np.zeros_like(time), dco), *runs_for(first_order, [2e6])])


# results of the cocotb run

def write_locks(folder, times):
    for code in model_bench.LOCK_CODES:
        data = {"code": code, "lock_time_s": times.get(code, 2.5e-6)}
        (folder / f"lock_fcw_{code:03x}.json").write_text(json.dumps(data))


@pytest.mark.parametrize("order", [1, -1])
def test_lock_time_is_the_worst_code_in_either_order(tmp_path, order):
    codes = list(model_bench.LOCK_CODES)[::order]
    times = {code: 2e-6 + 1e-8 * index for index, code in enumerate(codes)}
    times[codes[3]] = 3.4e-6
    times[codes[-4]] = 3.3e-6
    write_locks(tmp_path, times)
    each, (worst, code) = model_bench.lock_times(tmp_path)
    assert (worst, code) == (pytest.approx(3.4e-6), codes[3])
    assert each == pytest.approx(times)


@pytest.mark.parametrize("damage", ["never", "missing", "garbled", "other code"])
def test_missing_or_unlocked_cold_starts_fail(tmp_path, damage):
    write_locks(tmp_path, {0xAEC: None if damage == "never" else 3.4e-6, 0x90C: None if damage == "never" else 3e-6})
    if damage == "missing":
        (tmp_path / "lock_fcw_c00.json").unlink()
    if damage == "garbled":
        (tmp_path / "lock_fcw_900.json").write_text("{\"code\": 2304, \"lock_t")
    if damage == "other code":
        (tmp_path / "lock_fcw_a80.json").write_text(json.dumps({"code": 0xA81, "lock_time_s": 2e-6}))
    with pytest.raises(model_bench.BenchError) as error:
        model_bench.lock_times(tmp_path)
    if damage == "never":
        assert "0x90c" in str(error.value) and "0xaec" in str(error.value)
        assert len(error.value.times) == len(model_bench.LOCK_CODES) - 2


# codes of the lock_time row

def drawn_lock_codes(seed=23):
    """The choice of LOCK_CODES made again from its rule and seed."""
    rng = np.random.default_rng(seed)
    windows = fcw_sweep.class_windows()
    inside = {name: int(rng.integers(low + 1, high)) for name, low, high in windows}
    fixed = {0x900, 0xA80, 0xC00}
    taken = {code for _, low, high in windows for code in range(low, high + 1)} | fixed
    rest = [code for code in fcw_sweep.CODES if code not in taken]
    codes = set(fixed) | {int(code) for code in rng.choice(rest, 6, replace=False)}
    turns = {}
    for name, low, high in windows:
        label = name.partition(" ")[2]
        turn = turns.get(label, 0)
        turns[label] = turn + 1
        code = (low, high, inside[name])[turn % 3]
        if code in fixed:
            code = low + high - code
        codes.add(code)
    return codes


def test_lock_codes_are_drawn_again_from_their_rule():
    assert set(model_bench.LOCK_CODES) == drawn_lock_codes()


def test_lock_codes_cover_every_class_window_and_the_range():
    codes = set(model_bench.LOCK_CODES)
    assert {0x900, 0xA80, 0xC00} <= codes
    assert len(codes) == len(model_bench.LOCK_CODES) <= 27
    windows = fcw_sweep.class_windows()
    assert len(windows) == 16
    for name, low, high in windows:
        assert any(low <= code <= high for code in codes), name
    in_classes = {code for code in codes if fcw_sweep.fcw_classes(code, windows)}
    assert len(in_classes) >= 16
    assert len(codes - in_classes - {0xA80}) >= 3
    for label in ("+ 1/16", "- 1/16", "+ 3/32", "- 3/32"):
        ends = set()
        for name, low, high in windows:
            if name.endswith(label):
                ends |= {"low" if code == low else "high" if code == high else "inside"
                         for code in codes if low <= code <= high}
        assert ends == {"low", "high", "inside"}, label


def modulation_data(**changes):
    step = 114e-12
    amplitude = model_bench.PLAN["amplitude_steps"] * step
    runs = [{"frequency_hz": f, "time_s": [0.0], "reference_delay_s": [0.0], "dco_delay_s": [0.0]}
            for f in model_bench.PLAN["frequencies_hz"]]
    data = {"state": "TRK", "step_s": step, "edge_shift_error_s": 0.0, "edge_shift_max_s": 0.999 * amplitude,
            "runs": runs}
    data.update(changes)
    return data


@pytest.mark.parametrize("damage", [{"state": "ACQ"}, {"runs": []}, {"edge_shift_max_s": 0.0},
                                    {"edge_shift_error_s": 1e-12}])
def test_modulation_runs_are_checked(damage):
    assert len(model_bench.transfer_runs(modulation_data())) == len(model_bench.PLAN["frequencies_hz"])
    with pytest.raises(model_bench.BenchError):
        model_bench.transfer_runs(modulation_data(**damage))
