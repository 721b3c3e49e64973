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


# loop phase error

STEP = 19 / 256


def dco_through(ref, phases):
    """Rising edges of a DCO whose phase in cycles is phases[k] at ref[k], linear between and for a
    reference cycle beyond either end."""
    ref = np.concatenate(([2 * ref[0] - ref[1]], ref, [2 * ref[-1] - ref[-2]]))
    phases = np.concatenate(([2 * phases[0] - phases[1]], phases, [2 * phases[-1] - phases[-2]]))
    whole = np.arange(math.ceil(phases[0]), math.floor(phases[-1]) + 1)
    return np.interp(whole, phases, ref)


def stepped(fcw_before, fcw_after, edges=12, at=5):
    """FCW of each reference cycle, changed from the cycle that starts at edge `at`."""
    return np.where(np.arange(edges - 1) < at, fcw_before, fcw_after)


def test_loop_phase_error_ramps_while_the_dco_holds():
    # the reference loses 19/256 of a cycle a cycle from edge 5 on, so a DCO that holds 600 MHz
    # leads by 123.7 ps more at every edge after it
    ref = reference(12)
    fcws = stepped(FCW, FCW - STEP)
    dco = dco_through(ref, FCW * np.arange(12) - 0.3)
    error = loop_measure.loop_phase_error(ref, dco, fcws, range(6))
    assert error[:6] == pytest.approx(np.zeros(6), abs=1e-15)
    assert error[6:] == pytest.approx(STEP * T_DCO * np.arange(1, 7), abs=1e-15)


def test_loop_phase_error_is_zero_for_a_dco_that_follows():
    ref = reference(12)
    fcws = stepped(FCW, FCW - STEP)
    dco = dco_through(ref, np.concatenate(([0.0], np.cumsum(fcws))))
    assert loop_measure.loop_phase_error(ref, dco, fcws, range(6)) == pytest.approx(np.zeros(12), abs=1e-15)


def test_loop_phase_error_lags_after_a_step_up_at_another_frequency():
    # fcw 9 at 450 MHz, stepped up by 1/8: the DCO falls behind by 1/8 of its own period a cycle
    ref = reference(10)
    fcws = stepped(9, 9.125, edges=10, at=3)
    dco = dco_through(ref, 9 * np.arange(10) - 0.6)
    error = loop_measure.loop_phase_error(ref, dco, fcws, range(4))
    assert error[4:] == pytest.approx(-0.125 / 450e6 * np.arange(1, 7), abs=1e-15)


def test_loop_phase_error_takes_the_mean_of_the_zero_edges():
    ref = reference(8)
    wander = np.array([10e-12, -10e-12, 0.0, 30e-12, 30e-12, 30e-12, 30e-12, 30e-12])
    dco = dco_through(ref, FCW * np.arange(8) + wander / T_DCO)
    error = loop_measure.loop_phase_error(ref, dco, np.full(7, FCW), range(3))
    # the period is taken over the zero edges, which the wander moves by a few parts in 10^4
    assert error == pytest.approx(wander, abs=0.05e-12)


def test_loop_phase_error_refuses_garbled_input():
    ref = reference(12)
    fcws = stepped(FCW, FCW - STEP)
    dco = dco_through(ref, FCW * np.arange(12) - 0.3)
    bad_fcws = fcws.copy()
    bad_fcws[4] = np.nan
    for args in ((ref, dco, fcws[:-1], range(6)), (ref, dco, bad_fcws, range(6)), (ref, dco, fcws * 0, range(6)),
                 (ref, dco, fcws, [3]), (ref, dco, fcws, range(10, 13)), (ref, dco[:100], fcws, range(6)),
                 (ref[::-1], dco, fcws, range(6)), ([], dco, [], range(6))):
        with pytest.raises(ValueError):
            loop_measure.loop_phase_error(*args)


def test_peak_cycle_takes_the_largest_magnitude_in_either_order():
    assert loop_measure.peak_cycle([100e-12, -350e-12, 300e-12]) == 1
    assert loop_measure.peak_cycle([2.0, 7.0]) == 1
    assert loop_measure.peak_cycle([7.0, 2.0]) == 0


def test_peak_cycle_of_a_flat_top_is_where_it_begins():
    # the top lies within 8 ps from the fourth value, and its largest value comes two later
    top = np.array([900.0, 1100.0, 1150.0, 1160.0, 1159.0, 1165.0, 1158.0, 1140.0]) * 1e-12
    assert loop_measure.peak_cycle(top, 8e-12) == 3
    assert loop_measure.peak_cycle(top) == 5
    assert loop_measure.peak_cycle(-top, 8e-12) == 3
    # a response still rising by more than the tolerance a cycle peaks at its end
    assert loop_measure.peak_cycle(np.arange(1, 9) * 20e-12, 8e-12) == 7
    for bad in ([], [1.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            loop_measure.peak_cycle(bad)
    for tolerance in (-1e-12, np.nan):
        with pytest.raises(ValueError):
            loop_measure.peak_cycle(top, tolerance)


def test_worst_candidate_in_either_order():
    assert loop_measure.worst_candidate([12.0, 31.5]) == 1
    assert loop_measure.worst_candidate([31.5, 12.0]) == 0
    assert loop_measure.worst_candidate([3.0, 9.0, 4.5]) == 1
    for bad in ([], [12.0, np.nan], [[1.0, 2.0]]):
        with pytest.raises(ValueError):
            loop_measure.worst_candidate(bad)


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


# start phase of the model

def delayed_dco(ref, delays, fcw=FCW):
    """DCO edges spread evenly between reference edges, the first of each cycle delays[k] after ref[k]."""
    anchors = np.asarray(ref) + np.asarray(delays)
    dco = [anchors[0] - (anchors[1] - anchors[0]) / fcw * n for n in range(fcw, 0, -1)]
    for start, stop in zip(anchors, anchors[1:]):
        dco += list(start + (stop - start) * np.arange(fcw) / fcw)
    return np.array(dco + [anchors[-1], anchors[-1] + T_DCO])


@pytest.mark.parametrize("delay", [300e-12, 600e-12, 1500e-12])
def test_edge_delay_of_a_known_delay(delay):
    ref = reference(6)
    mean, spread, period = loop_measure.edge_delay(ref, delayed_dco(ref, np.full(6, delay)))
    assert mean == pytest.approx(delay, abs=1e-15)
    assert spread == pytest.approx(0.0, abs=1e-15)
    assert period == pytest.approx(T_DCO, rel=1e-9)


def test_edge_delay_unwraps_a_dco_edge_that_wanders_across_the_reference():
    # 5 ps after and 5 ps before the reference edge in turn: a mean of zero and a spread of 10 ps,
    # not half a period
    ref = reference(6)
    mean, spread, _ = loop_measure.edge_delay(ref, delayed_dco(ref, [5e-12, -5e-12] * 3))
    assert min(mean, T_DCO - mean) == pytest.approx(0.0, abs=0.05e-12)
    assert spread == pytest.approx(10e-12, abs=0.05e-12)
    mean, spread, _ = loop_measure.edge_delay(ref, delayed_dco(ref, [297e-12, 303e-12, 300e-12, 300e-12]
                                                                 + [300e-12] * 2))
    assert mean == pytest.approx(300e-12, abs=0.05e-12)
    assert spread == pytest.approx(6e-12, abs=0.05e-12)


def test_edge_delay_refuses_missing_edges():
    ref = reference(6)
    dco = delayed_dco(ref, np.full(6, 300e-12))
    with pytest.raises(ValueError):
        loop_measure.edge_delay(ref[:1], dco)
    with pytest.raises(ValueError):
        loop_measure.edge_delay(ref, dco[dco < ref[3]])
    with pytest.raises(ValueError):
        loop_measure.edge_delay(ref, np.concatenate((dco[:20], [np.nan], dco[21:])))


def test_tap_margin_of_known_edges():
    # the newest rising edge lies 3675 - 300 - 2 * 1666.7 = 41.7 ps before the freeze, 41.7 ps past
    # a boundary of the 114 ps step, and from 1500 ps it lies 508.3 ps before it, 52.3 ps past the fourth
    window, step = 3.675e-9, 114e-12
    assert loop_measure.tap_margin(300e-12, T_DCO, window, step) == pytest.approx(41.667e-12, abs=0.001e-12)
    assert loop_measure.tap_margin(1500e-12, T_DCO, window, step) == pytest.approx(52.333e-12, abs=0.001e-12)
    # 20 ps later, 20 ps nearer that boundary
    assert loop_measure.tap_margin(1520e-12, T_DCO, window, step) == pytest.approx(32.333e-12, abs=0.001e-12)
    for bad in ((T_DCO, T_DCO, window, step), (-1e-12, T_DCO, window, step), (300e-12, T_DCO, window, 0.0),
                (np.nan, T_DCO, window, step)):
        with pytest.raises(ValueError):
            loop_measure.tap_margin(*bad)


def test_start_delays_move_the_probe_onto_the_target():
    assert loop_measure.start_delays(540e-12, 520e-12, T_DCO, 40e-12, 10e-12) == pytest.approx([20e-12], abs=1e-18)
    # the other way round the start wraps to a period less 20 ps
    assert loop_measure.start_delays(520e-12, 540e-12, T_DCO, 40e-12, 10e-12) == pytest.approx([T_DCO - 20e-12],
                                                                                              abs=1e-18)
    # within the spread of a boundary: a start on either side of it and one on the reading
    assert loop_measure.start_delays(525e-12, 520e-12, T_DCO, 4e-12, 10e-12) == pytest.approx(
        [T_DCO - 5e-12, 5e-12, 15e-12], abs=1e-18)
    for bad in ((np.nan, 0.0, T_DCO, 1e-12, 1e-12), (0.0, 0.0, 0.0, 1e-12, 1e-12), (0.0, 0.0, T_DCO, 1e-12, -1e-12)):
        with pytest.raises(ValueError):
            loop_measure.start_delays(*bad)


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
