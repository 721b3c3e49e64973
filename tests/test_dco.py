import sys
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
