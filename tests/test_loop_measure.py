import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop_measure  # noqa: E402
from loop_measure import (average_power_mw, code_gain, held_mean, lock_wander_ps, mean_frequency,
                          phase_error_trend, ref_spur_dbc)

T_REF = 20e-9
FCW = 12
T_DCO = T_REF / FCW


def reference(cycles, shifts=None):
    edges = 5e-9 + T_REF * np.arange(cycles)
    return edges if shifts is None else edges + np.asarray(shifts)


def dco(stop, offset, period=T_DCO):
    return 5e-9 + offset + period * np.arange(int((stop - 5e-9 - offset) / period) + 1)


# lock wander

def test_wander_of_phase_ramp():
    # 10 ps more delay each reference cycle, so 90 ps across ten edges
    period = (T_REF + 10e-12) / FCW
    ref = reference(40)
    edges = dco(ref[-1] + 3e-9, 0.4e-9, period)
    assert lock_wander_ps(ref, edges, FCW) == pytest.approx(90.0, abs=1e-3)
    assert lock_wander_ps(ref, edges, FCW, cycles=5) == pytest.approx(40.0, abs=1e-3)


def test_wander_of_falling_ramp():
    period = (T_REF - 10e-12) / FCW
    ref = reference(40)
    edges = dco(ref[-1] + 3e-9, 0.8e-9, period)
    assert lock_wander_ps(ref, edges, FCW) == pytest.approx(90.0, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_wander_takes_extremes_inside_last_ten(sign):
    shifts = np.zeros(30)
    shifts[5] = 400e-12
    shifts[-10:] = sign * np.array([0, 20, -35, 10, 60, -5, 0, 15, -20, 5]) * 1e-12
    ref = reference(30, shifts)
    edges = dco(ref[-1] + 3e-9, 0.5e-9)
    assert lock_wander_ps(ref, edges, FCW) == pytest.approx(95.0, abs=1e-3)


def test_wander_pairs_by_count_across_zero_delay():
    # the dco edge sits 5 ps after the reference, wandering +-20 ps about it,
    # so a search for the nearest later edge would jump by one dco period
    shifts = np.tile([20e-12, -20e-12], 10)
    ref = reference(20, shifts)
    edges = dco(ref[-1] + 3e-9, 5e-12)
    assert lock_wander_ps(ref, edges, FCW) == pytest.approx(40.0, abs=1e-3)

    ref = reference(20, -shifts)
    assert lock_wander_ps(ref, edges, FCW) == pytest.approx(40.0, abs=1e-3)


def test_wander_skips_reference_after_last_dco_edge():
    shifts = np.zeros(21)
    shifts[-1] = 300e-12
    ref = reference(21, shifts)
    edges = dco(ref[-2] + 3e-9, 0.5e-9)
    assert edges[-1] < ref[-1]
    assert lock_wander_ps(ref, edges, FCW) == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("fcw", ["12", True, 0, -12, None, math.nan])
def test_wander_rejects_bad_fcw(fcw):
    ref = reference(20)
    with pytest.raises(ValueError):
        lock_wander_ps(ref, dco(ref[-1] + 3e-9, 0.5e-9), fcw)


def test_wander_accepts_integral_float_fcw():
    ref = reference(20)
    edges = dco(ref[-1] + 3e-9, 0.5e-9)
    assert lock_wander_ps(ref, edges, 12.0) == pytest.approx(0.0, abs=1e-3)


def test_wander_rejects_garbled_edges():
    ref = reference(20)
    edges = dco(ref[-1] + 3e-9, 0.5e-9)

    with pytest.raises(ValueError, match="at least"):
        lock_wander_ps(ref[:9], edges, FCW)
    with pytest.raises(ValueError, match="within the dco edges"):
        lock_wander_ps(ref, edges[edges < ref[8]], FCW)
    with pytest.raises(ValueError, match="increasing"):
        lock_wander_ps(ref[::-1], edges, FCW)
    with pytest.raises(ValueError, match="increasing"):
        lock_wander_ps(ref, np.concatenate((edges[:50], edges[49:])), FCW)

    broken = edges.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        lock_wander_ps(ref, broken, FCW)
    with pytest.raises(ValueError):
        lock_wander_ps([], edges, FCW)
    with pytest.raises(ValueError):
        lock_wander_ps(ref.reshape(4, 5), edges, FCW)


def test_wander_with_wrong_fcw_is_a_ramp():
    # one dco cycle a reference cycle too many: nine dco periods across the last ten edges
    ref = reference(20)
    edges = dco(ref[-1] + 3e-9, 0.5e-9)
    assert lock_wander_ps(ref, edges, FCW + 1) == pytest.approx(9 * T_DCO * 1e12, rel=1e-6)


@pytest.mark.parametrize("sign", [1, -1])
def test_wander_at_fractional_fcw(sign):
    # fcw 10.5: a dco edge falls on every second reference edge only, so no edge pairing serves
    fcw = 10.5
    period = T_REF / fcw
    shifts = np.zeros(24)
    shifts[-10:] = sign * np.array([0, 15, -25, 5, 30, -10, 0, 10, -5, 20]) * 1e-12
    ref = reference(24, shifts)
    edges = dco(ref[-1] + 3e-9, 0.3e-9, period)
    assert lock_wander_ps(ref, edges, fcw) == pytest.approx(55.0, abs=1e-3)
    assert lock_wander_ps(ref, edges, 10.5) == pytest.approx(lock_wander_ps(ref, edges, fcw), abs=1e-9)
    # read at 12 the locked 10.5 loop is a ramp of 1.5 dco periods a reference cycle
    assert lock_wander_ps(ref, edges, 12) > 10 * period * 1e12


def test_reference_phase_of_a_late_step():
    # the reference moves 300 ps late from edge 5 on: the dco's phase there rises by 300 ps worth
    shifts = np.where(np.arange(12) >= 5, 300e-12, 0.0)
    ref = reference(12, shifts)
    edges = dco(ref[-1] + 3e-9, 0.5e-9 - T_DCO)
    excess, period = loop_measure.reference_phase(ref, edges, FCW)
    assert period == pytest.approx(T_DCO, rel=1e-3)
    steps = (excess - excess[0]) * T_DCO
    assert steps[:5] == pytest.approx(np.zeros(5), abs=1e-15)
    assert steps[5:] == pytest.approx(np.full(7, 300e-12), abs=1e-15)
    with pytest.raises(ValueError):
        loop_measure.reference_phase(ref, edges, 0)
    with pytest.raises(ValueError):
        loop_measure.reference_phase(ref, edges[:3], FCW)


def test_settled_from():
    assert loop_measure.settled_from([3.0, 1.2, 0.3, 0.1, -0.2, 0.05], 0.25) == 3
    assert loop_measure.settled_from([-3.0, -1.2, -0.3, -0.1, 0.2, -0.05], 0.25) == 3
    # a late excursion restarts the count
    assert loop_measure.settled_from([3.0, 0.1, 0.1, 0.4, 0.1], 0.25) == 4
    assert loop_measure.settled_from([0.1, 0.0], 0.25) == 0
    assert loop_measure.settled_from([0.1, 0.3], 0.25) == 2
    for bad in ([], [0.1, math.nan], [[0.1, 0.2]]):
        with pytest.raises(ValueError):
            loop_measure.settled_from(bad, 0.25)
    with pytest.raises(ValueError):
        loop_measure.settled_from([0.1], 0)


# phase trend

def test_trend_of_phase_ramp():
    step = 10e-12
    period = (T_REF + step) / FCW
    ref = reference(40)
    edges = dco(ref[-1] + 3e-9, 0.4e-9, period)
    trend = phase_error_trend(ref, edges, FCW)

    assert trend.times.size == 40
    assert np.allclose(np.diff(trend.delays), step, atol=1e-16)
    assert trend.delays[0] == pytest.approx(0.4e-9, abs=1e-15)
    assert trend.final == pytest.approx((0.4e-9 + 39 * step) / period, rel=1e-9)
    assert trend.slope == pytest.approx(step / period, rel=1e-6)


def test_trend_of_falling_ramp_in_span():
    step = -10e-12
    period = (T_REF + step) / FCW
    ref = reference(40)
    edges = dco(ref[-1] + 3e-9, 1.2e-9, period)
    trend = phase_error_trend(ref, edges, FCW, t_start=ref[20], t_stop=ref[29])

    assert np.array_equal(trend.times, ref[20:30])
    assert trend.delays[0] == pytest.approx(1.2e-9 + 20 * step, abs=1e-15)
    assert trend.final == pytest.approx((1.2e-9 + 29 * step) / period, rel=1e-9)
    assert trend.slope == pytest.approx(step / period, rel=1e-6)


def test_trend_of_settled_loop_is_flat():
    ref = reference(30)
    trend = phase_error_trend(ref, dco(ref[-1] + 3e-9, 0.5e-9), FCW)
    assert trend.final == pytest.approx(0.3, rel=1e-9)
    assert abs(trend.slope) < 1e-9


def test_trend_pairs_coincident_edges():
    # a dco edge exactly at the reference edge is its own, not the next one
    edges = dco(30 * T_REF, 0.0)
    trend = phase_error_trend(edges[::FCW], edges, FCW)
    assert np.all(trend.delays == 0.0)
    assert trend.final == 0.0


def test_trend_rejects_bad_span():
    ref = reference(30)
    edges = dco(ref[-1] + 3e-9, 0.5e-9)
    with pytest.raises(ValueError, match="empty span"):
        phase_error_trend(ref, edges, FCW, t_start=ref[10], t_stop=ref[5])
    with pytest.raises(ValueError, match="at least 3"):
        phase_error_trend(ref, edges, FCW, t_start=ref[10], t_stop=ref[11])
    with pytest.raises(ValueError, match="run out"):
        phase_error_trend(ref, edges, FCW + 1)


# reference spur

def modulated(cycles, spurs_dbc, phases, drift=0.0, offset=0.3e-9, period=T_DCO):
    # edges where the modulated phase crosses each whole cycle, found by fixed-point
    # iteration because the modulation is taken at the edge time itself
    ideal = offset + period * np.arange(int(cycles * T_REF / period))
    edges = ideal.copy()
    for _ in range(6):
        error = drift * ideal
        for harmonic, (spur, phase) in enumerate(zip(spurs_dbc, phases), start=1):
            beta = 2 * 10 ** (spur / 20)
            angle = 2 * math.pi * harmonic * edges / T_REF + phase
            error -= beta * period / (2 * math.pi) * np.sin(angle)
        edges = ideal + error
    return edges


@pytest.mark.parametrize("phases", [(0.0, 0.0), (math.pi / 2, 1.0), (2.5, -2.0)])
def test_spur_of_known_modulation(phases):
    edges = modulated(20, (-40.0, -52.0), phases)
    first, second = ref_spur_dbc(edges, 1 / T_REF)
    assert first == pytest.approx(-40.0, abs=0.01)
    assert second == pytest.approx(-52.0, abs=0.01)


def test_spur_order_of_harmonics():
    edges = modulated(20, (-55.0, -38.0), (0.3, 0.7))
    first, second = ref_spur_dbc(edges, 1 / T_REF)
    assert first == pytest.approx(-55.0, abs=0.01)
    assert second == pytest.approx(-38.0, abs=0.01)


def test_spur_with_frequency_offset_and_part_cycle():
    # 300 ppm off 600 MHz and 12.4 reference cycles of record
    period = T_DCO * (1 + 300e-6)
    edges = modulated(12.4, (-45.0, -60.0), (1.1, 0.2), drift=2e-5, period=period)
    first, second = ref_spur_dbc(edges, 1 / T_REF)
    assert first == pytest.approx(-45.0, abs=0.01)
    assert second == pytest.approx(-60.0, abs=0.01)


def test_spur_of_clean_edges_is_far_down():
    first, second = ref_spur_dbc(modulated(10, (), ()), 1 / T_REF)
    assert first < -150 and second < -150


def test_spur_rejects_short_or_garbled_record():
    edges = modulated(10, (-40.0,), (0.0,))
    with pytest.raises(ValueError, match="reference cycles"):
        ref_spur_dbc(edges[:FCW * 3 + 1], 1 / T_REF)
    with pytest.raises(ValueError, match="edges"):
        ref_spur_dbc(edges[:10], 1 / T_REF)
    with pytest.raises(ValueError, match="increasing"):
        ref_spur_dbc(edges[::-1], 1 / T_REF)

    broken = edges.copy()
    broken[7] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        ref_spur_dbc(broken, 1 / T_REF)
    for f_ref in (0.0, -50e6, float("nan"), None):
        with pytest.raises(ValueError, match="f_ref"):
            ref_spur_dbc(edges, f_ref)
    with pytest.raises(ValueError, match="half the dco edge rate"):
        ref_spur_dbc(edges, 350e6, harmonics=1)


# supply power

def supply_record():
    # 1 mA for 4 ns then 3 mA for 4 ns, with 1 ns linear steps between,
    # sampled densely in the first part so a plain sample mean reads low
    low = np.linspace(0, 4e-9, 401)
    high = np.array([5e-9, 6e-9, 9e-9, 10e-9, 13e-9, 14e-9])
    time = np.concatenate((low, high))
    drawn = np.interp(time, [0, 4e-9, 5e-9, 9e-9, 10e-9, 13e-9, 14e-9],
                      [1e-3, 1e-3, 3e-3, 3e-3, 1e-3, 1e-3, 3e-3])
    return time, -drawn


def test_power_of_known_current():
    time, current = supply_record()
    # 1.2 V times (1 mA * 4 ns + 2 mA * 1 ns + 3 mA * 4 ns + 2 mA * 1 ns) / 10 ns
    assert average_power_mw(time, current, 1.2, 0.0, 10e-9) == pytest.approx(2.4, rel=1e-9)
    assert average_power_mw(time, current, 1.2, 5e-9, 9e-9) == pytest.approx(3.6, rel=1e-9)


def test_power_span_ends_between_samples():
    time, current = supply_record()
    # 1 mA up to 4 ns, then half the step to 2 mA at 4.5 ns
    expected = 1.2 * (1e-3 * 1e-9 + 1.5e-3 * 0.5e-9) / 1.5e-9 * 1e3
    assert average_power_mw(time, current, 1.2, 3e-9, 4.5e-9) == pytest.approx(expected, rel=1e-9)


def test_power_with_supply_waveform():
    time, current = supply_record()
    volts = np.where(time <= 4e-9, 1.0, 2.0)
    # trapezoids on the sampled product, in mW and ns: 1 mW to 4 ns, 1 to 6 mW by 5 ns,
    # 6 mW to 9 ns, 6 to 2 mW by 10 ns
    expected = (4 * 1 + (1 + 6) / 2 + 4 * 6 + (6 + 2) / 2) / 10
    assert average_power_mw(time, current, volts, 0.0, 10e-9) == pytest.approx(expected, rel=1e-9)


def test_power_rejects_source_sign_swapped():
    time, current = supply_record()
    with pytest.raises(ValueError, match="absorbs"):
        average_power_mw(time, -current, 1.2, 0.0, 10e-9)


def test_power_rejects_bad_input():
    time, current = supply_record()
    with pytest.raises(ValueError, match="empty span"):
        average_power_mw(time, current, 1.2, 5e-9, 5e-9)
    with pytest.raises(ValueError, match="empty span"):
        average_power_mw(time, current, 1.2, 6e-9, 5e-9)
    with pytest.raises(ValueError, match="outside"):
        average_power_mw(time, current, 1.2, 0.0, 20e-9)
    with pytest.raises(ValueError, match="shape"):
        average_power_mw(time, current[:-1], 1.2, 0.0, 10e-9)
    with pytest.raises(ValueError, match="shape"):
        average_power_mw(time, current, np.full(5, 1.2), 0.0, 10e-9)
    with pytest.raises(ValueError, match="sorted"):
        average_power_mw(time[::-1], current, 1.2, 0.0, 10e-9)

    broken = current.copy()
    broken[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        average_power_mw(time, broken, 1.2, 0.0, 10e-9)
    with pytest.raises(ValueError):
        average_power_mw([], [], 1.2, 0.0, 10e-9)


# mean frequency

def test_mean_frequency_of_a_steady_clock():
    edges = 1e-9 + np.arange(200) / 600e6
    assert mean_frequency(edges, 10e-9, 200e-9) == pytest.approx(600e6, rel=1e-9)


def test_mean_frequency_takes_only_its_span():
    # 600 MHz until 100 ns, then 500 MHz
    first = np.arange(0, 100e-9, 1 / 600e6)
    second = first[-1] + np.arange(1, 100) / 500e6
    edges = np.concatenate((first, second))
    assert mean_frequency(edges, 10e-9, 90e-9) == pytest.approx(600e6, rel=1e-6)
    assert mean_frequency(edges, 110e-9, 250e-9) == pytest.approx(500e6, rel=1e-6)


def test_mean_frequency_refuses_an_empty_span_and_bad_edges():
    edges = np.arange(100) / 600e6
    with pytest.raises(ValueError):
        mean_frequency(edges, 50e-9, 50.5e-9)
    with pytest.raises(ValueError):
        mean_frequency(edges, 60e-9, 10e-9)
    with pytest.raises(ValueError):
        mean_frequency(edges[::-1], 10e-9, 60e-9)
    with pytest.raises(ValueError):
        mean_frequency([1e-9, float("nan"), 3e-9, 4e-9], 0, 5e-9)


# held code

def test_held_mean_weighs_each_code_by_its_time():
    # 32 until 10 ns, 30 until 30 ns, then 26
    times, values = [10e-9, 30e-9], [30, 26]
    assert held_mean(times, values, 32, 0, 40e-9) == pytest.approx((32 * 10 + 30 * 20 + 26 * 10) / 40)
    assert held_mean(times, values, 32, 15e-9, 25e-9) == pytest.approx(30)
    assert held_mean(times, values, 32, 0, 5e-9) == pytest.approx(32)


def test_held_mean_refuses_unordered_or_garbled_changes():
    with pytest.raises(ValueError):
        held_mean([30e-9, 10e-9], [30, 26], 32, 0, 40e-9)
    with pytest.raises(ValueError):
        held_mean([10e-9], [30, 26], 32, 0, 40e-9)
    with pytest.raises(ValueError):
        held_mean([10e-9, 30e-9], [30, float("nan")], 32, 0, 40e-9)
    with pytest.raises(ValueError):
        held_mean([10e-9, 30e-9], [30, 26], 32, 40e-9, 0)


# gain per code

def test_code_gain_keeps_its_sign():
    # down 3 codes and down 528 kHz is +176 kHz a code; a reversed bank gives a negative gain
    assert code_gain(600.0e6, 32.0, 599.472e6, 29.0) == pytest.approx(176e3)
    assert code_gain(599.472e6, 29.0, 600.0e6, 32.0) == pytest.approx(176e3)
    assert code_gain(600.0e6, 32.0, 600.528e6, 29.0) == pytest.approx(-176e3)


def test_code_gain_needs_a_code_change():
    with pytest.raises(ValueError):
        code_gain(600.0e6, 32.0, 599.9e6, 31.5)
    with pytest.raises(ValueError):
        code_gain(600.0e6, float("nan"), 599.0e6, 29.0)


def stepped_dco(f0, df, t_step, stop, start=0.13e-9):
    """Rising edges of a DCO at f0 that runs at f0 + df from t_step on."""
    edges, t = [], start
    while t < stop:
        edges.append(t)
        t += 1 / (f0 if t < t_step else f0 + df)
    return np.array(edges)


def test_output_phase_deviation_of_a_frequency_step():
    ref = 2.5e-9 + np.arange(11) / 50e6
    dco = stepped_dco(600e6, -3e6, ref[6], ref[-1] + 2e-9)
    deviation = loop_measure.output_phase_deviation(ref, dco, range(2, 7), range(7, 11))
    # the DCO falls behind by df / f0 of the time since its first edge at the new frequency,
    # 100 ps a reference cycle
    changed = dco[dco >= ref[6]][0]
    expected = -3e6 / 600e6 * (ref[7:11] - changed)
    assert deviation == pytest.approx(expected, abs=0.5e-12)
    assert np.diff(deviation) == pytest.approx([-100e-12] * 3, abs=0.5e-12)


def test_output_phase_deviation_leads_when_the_dco_speeds_up():
    ref = 2.5e-9 + np.arange(11) / 50e6
    dco = stepped_dco(450e6, 1.5e6, ref[6], ref[-1] + 3e-9)
    deviation = loop_measure.output_phase_deviation(ref, dco, range(2, 7), range(7, 11))
    changed = dco[dco >= ref[6]][0]
    assert deviation[-1] == pytest.approx(1.5e6 / 450e6 * (ref[10] - changed), rel=0.01)
    assert np.all(np.diff(deviation) > 0)


@pytest.mark.parametrize("locked, after", [(range(2, 4), range(7, 11)), (range(2, 7), []),
                                           (range(2, 7), range(7, 12)), (range(-1, 3), range(7, 9))])
def test_output_phase_deviation_refuses_bad_spans(locked, after):
    ref = 2.5e-9 + np.arange(11) / 50e6
    dco = stepped_dco(600e6, 0.0, ref[6], ref[-1] + 2e-9)
    with pytest.raises(ValueError):
        loop_measure.output_phase_deviation(ref, dco, locked, after)


def test_dco_phase_needs_edges_around_the_times():
    with pytest.raises(ValueError):
        loop_measure.dco_phase_at([1e-9, 2e-9, 3e-9], [3.5e-9])
    assert loop_measure.dco_phase_at([1e-9, 2e-9, 3e-9], [2.25e-9]) == pytest.approx([1.25])


@pytest.mark.parametrize("model, percent", [([-90e-12, -200e-12, -330e-12], 10.0),
                                            ([-100e-12, -180e-12, -240e-12], 20.0)])
def test_model_error_is_the_worst_difference_over_the_peak(model, percent):
    transistor = [-100e-12, -200e-12, -300e-12]
    assert loop_measure.model_error_pct(transistor, model) == pytest.approx(percent)
    # the same worst whichever cycle holds it
    assert loop_measure.model_error_pct(transistor[::-1], model[::-1]) == pytest.approx(percent)


@pytest.mark.parametrize("transistor, model", [([], []), ([1e-12, 2e-12], [1e-12]), ([0.0, 0.0], [1e-12, 0.0]),
                                               ([1e-12, float("nan")], [1e-12, 1e-12])])
def test_model_error_refuses_garbled_responses(transistor, model):
    with pytest.raises(ValueError):
        loop_measure.model_error_pct(transistor, model)


def test_trace_mismatch_sums_the_phe_differences():
    transistor = {2: 0.03, 3: 0.10, 4: 0.10, 5: 0.10}
    assert loop_measure.trace_mismatch(transistor, transistor, range(2, 6)) == 0
    model = {2: 0.03, 3: 0.03, 4: 0.10, 5: -0.04}
    assert loop_measure.trace_mismatch(model, transistor, range(2, 6)) == pytest.approx(0.07 + 0.14)
    assert loop_measure.trace_mismatch(transistor, model, range(2, 6)) == pytest.approx(0.21)
    with pytest.raises(ValueError):
        loop_measure.trace_mismatch({2: 0.0}, transistor, range(2, 6))
    with pytest.raises(ValueError):
        loop_measure.trace_mismatch({**model, 3: float("nan")}, transistor, range(2, 6))


def test_middle_of_run_takes_the_longest_run_round_the_circle():
    assert loop_measure.middle_of_run([0, 1, 1, 1, 0, 1]) == 2
    # the run 6, 7, 0, 1, 2 crosses the seam; its middle is 0
    assert loop_measure.middle_of_run([1, 1, 1, 0, 0, 0, 1, 1]) == 0
    assert loop_measure.middle_of_run([0, 0, 1, 0]) == 2
    assert loop_measure.middle_of_run([1, 1, 1, 1]) == 1
    with pytest.raises(ValueError):
        loop_measure.middle_of_run([0, 0])


def test_typical_start_keeps_the_commonest_history_of_the_best_scores():
    # all tie on the score; index 7 alone has another history, so the rest are kept
    histories = ["a"] * 16
    histories[7] = "b"
    chosen = loop_measure.typical_start([0.0117] * 16, histories)
    assert chosen != 7 and histories[chosen] == "a"
    # the middle of the longest run 8..6 round the circle (15 members): 8 + 7 = 15
    assert chosen == 15
    # a better score wins over a commoner history, in either order
    assert loop_measure.typical_start([0.0, 0.1, 0.1, 0.1], ["x", "y", "y", "y"]) == 0
    assert loop_measure.typical_start([0.1, 0.1, 0.1, 0.0], ["y", "y", "y", "x"]) == 3
    with pytest.raises(ValueError):
        loop_measure.typical_start([0.0, 0.1], ["x"])
    with pytest.raises(ValueError):
        loop_measure.typical_start([], [])
    with pytest.raises(ValueError):
        loop_measure.typical_start([0.0, float("nan")], ["x", "y"])


# delays of the blocks in place

def block_edges():
    ref_in = np.arange(5) * 20e-9 + 1e-9
    ckv = np.arange(60) * (1 / 600e6) + 0.3e-9
    ckv8 = ckv[::8] + 250e-12
    ref_b = ref_in + 300e-12
    smp = ref_b + 3e-9 + 1.2e-9
    return ref_in, ref_b, ckv, ckv8, smp


def test_block_delays_of_known_edges():
    delays = loop_measure.block_delays(*block_edges(), window=3e-9)
    assert delays["ref_b_s"] == pytest.approx(300e-12, abs=1e-15)
    assert delays["ckv8_s"] == pytest.approx(250e-12, abs=1e-15)
    assert delays["smp_settle_s"] == pytest.approx(1.2e-9, abs=1e-15)


def test_block_delays_fail_where_smp_rises_inside_the_window():
    with pytest.raises(ValueError):
        loop_measure.block_delays(*block_edges(), window=5e-9)


def test_block_delays_fail_on_missing_or_garbled_edges():
    ref_in, ref_b, ckv, ckv8, smp = block_edges()
    with pytest.raises(ValueError):
        loop_measure.block_delays(ref_in, [], ckv, ckv8, smp, window=3e-9)
    with pytest.raises(ValueError):
        loop_measure.block_delays(ref_in, ref_b, ckv, ckv8 + np.nan, smp, window=3e-9)
    with pytest.raises(ValueError):
        loop_measure.block_delays(ref_in, ref_b, ckv[:2], ckv8, smp, window=3e-9)
