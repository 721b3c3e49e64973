import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model import filt_table, tracking  # noqa: E402
from model.loop import F_REF  # noqa: E402
from model.tables import CASES, CornerTable  # noqa: E402

BAND = (10e3, 25e6)


# settings

def test_filt_word_holds_the_three_fields():
    setting = tracking.Filt.from_word(0x2A3)
    assert (setting.a, setting.r, setting.l) == (3, 10, 2)
    assert setting == tracking.NOMINAL
    assert (setting.alpha, setting.rho, setting.lam) == (3 / 32, 1 / 1024, 0.75)
    assert tracking.Filt(15, 6, 0).word == 0x06F
    assert len(set(tracking.SETTINGS)) == 540


@pytest.mark.parametrize("word", [0x2A0, 0x253, 0x2F3, 0x6A3, -1])
def test_filt_words_outside_the_fields_fail(word):
    with pytest.raises(ValueError):
        tracking.Filt.from_word(word)


# loop

@pytest.mark.parametrize("latency, bandwidths, peakings", [
    (2, (0.90, 1.35, 1.87), (0.97, 0.80, 0.71)),
    (1, (0.81, 1.15, 1.56), (0.91, 0.74, 0.63))])
def test_bandwidth_and_peaking_of_the_plan(latency, bandwidths, peakings):
    """The plan's z-domain figures, a code acting at the sample instant."""
    for gain, bandwidth, peaking in zip((0.75, 1.0, 1.25), bandwidths, peakings):
        loop = tracking.Loop(gain=gain, latency=latency)
        assert tracking.bandwidth(loop) / 1e6 == pytest.approx(bandwidth, abs=0.01)
        assert tracking.peaking(loop) == pytest.approx(peaking, abs=0.015)


@pytest.mark.parametrize("latency", [1, 2])
def test_the_ramp_moves_the_dco_after_the_latency(latency):
    """The phase error follows the reference alone until the first code acts, one cycle after its
    register, and then by only the part of the cycle after the code change."""
    loop = tracking.Loop(gain=1.0, latency=latency, sample=0.2, update=0.45)
    error = loop.run(10, 1.0)
    first = latency + 2
    assert np.allclose(error[:first], np.arange(first))
    code = loop.filt.alpha * loop.filt.lam ** 4 + loop.filt.rho * loop.filt.lam ** 4
    assert error[first] == pytest.approx(first - 0.75 * code)


def test_time_and_frequency_domains_agree():
    """The ramp response from the difference equations against 1 / (1 + L) of a ramp, taken on a
    circle just outside the unit circle."""
    loop = tracking.Loop(tracking.Filt(5, 9, 1), gain=1.2, latency=2, sample=0.18, update=0.43)
    count, radius = 4096, 1.004
    angle = 2 * np.pi * np.arange(count) / count
    frequency = angle * F_REF / (2 * np.pi) - 1j * F_REF * np.log(radius) / (2 * np.pi)
    zi = np.exp(-1j * angle) / radius
    ramp = zi / (1 - zi) ** 2
    error = ramp / (1 + loop.open_loop(frequency))
    expected = (np.fft.ifft(error) * radius ** np.arange(count)).real[:200]
    assert np.allclose(loop.run(200, 1.0), expected, atol=1e-6)


def test_a_ramp_leaves_no_standing_error():
    error = tracking.Loop(gain=1.0).run(3000, 0.1)
    assert abs(error[-1]) < 1e-4
    assert 0.9 < error.max() < 1.1


def test_reading_the_phase_on_the_reference_grid_moves_little_below_the_bandwidth():
    loop = tracking.Loop(gain=1.0, sample=0.19, update=0.39)
    low = np.array([50e3, 300e3])
    assert np.allclose(np.abs(loop.transfer(low, read=0.0)), np.abs(loop.transfer(low)), rtol=2e-3)
    with pytest.raises(ValueError):
        loop.transfer(low, read=0.5)


@pytest.mark.parametrize("options", [{"latency": 3}, {"sample": 0.5, "update": 0.4}, {"gain": 0.0},
                                     {"sample": 0.1, "update": 1.2}])
def test_a_loop_outside_the_logic_fails(options):
    with pytest.raises(ValueError):
        tracking.Loop(**options)


def test_corner_timing_from_the_table():
    table = CornerTable.load("tt")
    sample, update = tracking.cycle_timing(table, (2, 2))
    assert sample == pytest.approx(3.6754e-9 * F_REF)
    assert update == pytest.approx((4.751e-9 + 1.5 / 600e6 + 0.5e-9) * F_REF)


# noise

def test_an_open_loop_passes_the_dco_noise_whole():
    loop = tracking.Loop(gain=1e-9)
    low, high = BAND
    assert tracking.noise_rms(loop, "white") == pytest.approx(math.sqrt(1 / low - 1 / high), rel=1e-3)
    assert tracking.noise_rms(loop, "flicker") == pytest.approx(math.sqrt((1 / low ** 2 - 1 / high ** 2) / 2), rel=1e-3)


def test_a_wider_loop_passes_more_tdc_noise_and_less_dco_noise():
    narrow, wide = tracking.Loop(tracking.Filt(2, 10, 2)), tracking.Loop(tracking.Filt(4, 10, 2))
    assert tracking.noise_rms(wide, "tdc") > 1.2 * tracking.noise_rms(narrow, "tdc")
    assert tracking.noise_rms(wide, "white") < 0.8 * tracking.noise_rms(narrow, "white")
    with pytest.raises(ValueError):
        tracking.noise_rms(narrow, "reference")


def test_jitter_of_the_reference_loop_is_the_measured_total():
    reference = tracking.Loop(latency=1)
    parts = {"quantisation": 6e-12, "white": 3e-12, "flicker": 2e-12}
    model = tracking.Jitter(reference, parts, 110e-12, 0.005, 1 / 600e6)
    assert model.total(reference) == pytest.approx(7e-12)
    scaled = model.terms(tracking.Loop(latency=2))
    assert all(scaled[name] > parts[name] for name in ("quantisation", "white", "flicker"))
    with pytest.raises(ValueError):
        tracking.Jitter(reference, {"white": 1e-12, "flicker": 1e-12}, 110e-12, 0.005, 1 / 600e6)


# step and lock figures

def test_settled_is_the_cycle_after_the_last_excursion():
    assert tracking.settled(np.array([0.2, 1.5, -0.3, -1.2, 0.4, 0.1]), 1.0) == 4
    assert tracking.settled(np.array([0.2, 0.3]), 1.0) == 0


def decay(peak_cycle, peak, cycles=300, tail=60.0):
    n = np.arange(cycles, dtype=float)
    rise = peak * np.minimum(n / peak_cycle, 1.0)
    return np.where(n <= peak_cycle, rise, peak * np.exp(-(n - peak_cycle) / tail))


def test_a_tail_that_falls_within_the_blank_leaves_no_loss_of_lock():
    assert tracking.lol_free(decay(15, 20.0))
    assert tracking.lol_free(decay(15, 3.0))
    assert tracking.lol_free(-decay(15, 20.0))


def test_a_tail_still_above_four_steps_at_the_cap_is_a_loss_of_lock():
    assert not tracking.lol_free(decay(15, 20.0, tail=200.0))


def test_a_blank_that_ends_before_the_peak_is_a_loss_of_lock():
    error = decay(40, 4.6, tail=200.0)
    assert not tracking.lol_free(error, least=25)
    assert tracking.lol_free(error, least=45)
    assert not tracking.lol_free(decay(60, 3.8), least=25, slack=0.5)
    assert tracking.lol_free(decay(60, 3.8), least=25)


def test_a_reading_that_dithers_on_the_tail_needs_a_lower_release():
    """A tail read within half a step ends the blank at 4.5 steps and then counts cycles above
    3.5: lost at a release of 4, held at 3."""
    error = decay(15, 20.0)
    assert not tracking.lol_free(error, slack=0.5)
    assert tracking.lol_free(error, release=3.0, slack=0.5)


def test_a_short_response_fails():
    with pytest.raises(ValueError):
        tracking.lol_free(np.zeros(100))


@pytest.mark.parametrize("sign", [1, -1])
def test_count_swing_is_the_largest_change_in_either_direction(sign):
    error = sign * np.concatenate((np.zeros(10), np.arange(8) * 0.25, np.full(20, 1.75)))
    assert tracking.count_swing(error) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        tracking.count_swing(np.zeros(8))


# screen

def test_largest_ramp_of_a_flat_response_is_the_threshold_less_the_slack():
    expected = filt_table.LOSS_STEPS - filt_table.READING_SLACK
    assert filt_table.largest_ramp(np.ones(300)) == pytest.approx(expected)


def test_largest_ramp_stops_below_a_band_that_fails():
    """A ramp whose excursion peaks after the blank's least fails once four cycles in a row (38 to
    41, from 0.95 of the peak) lie above the threshold less the slack, though larger ramps would
    pass, so the largest is taken below that band."""
    error = decay(40, 1.0, tail=30.0)
    expected = (filt_table.LOSS_STEPS - filt_table.READING_SLACK) / 0.95
    assert filt_table.largest_ramp(error) == pytest.approx(expected, abs=0.011)
    assert filt_table.largest_ramp(error, least=45) == pytest.approx(8.0)


def row(**changes):
    base = {"bandwidth_low": 0.9e6, "bandwidth_high": 1.9e6, "bench_low": 0.85e6, "bench_high": 1.85e6,
            "peaking_db": 0.9, "lock_cycles": 0, "jitter": 9e-12}
    return dict(base, **changes)


@pytest.mark.parametrize("changes, expected", [
    ({}, True), ({"bandwidth_high": 2.01e6}, False), ({"bench_high": 1.91e6}, False),
    ({"bench_low": 0.52e6}, False), ({"bandwidth_low": 0.49e6}, False), ({"peaking_db": 1.11}, False),
    ({"lock_cycles": 11}, False), ({"jitter": 13.6e-12}, False), ({"peaking_db": 1.09, "jitter": 13.4e-12}, True)])
def test_passes_holds_each_row_with_its_margin(changes, expected):
    assert filt_table.passes(row(**changes)) is expected


def test_step_constant_and_count_limit():
    assert filt_table.step_constant({"step_ramp": 1.25}) == 65536
    assert filt_table.count_limit({"count_swing": 8.0}) == 51


def test_rectangles_take_the_largest_block_inside_the_set():
    passing = {tracking.Filt(a, r, 2) for a in (2, 3, 4) for r in (9, 10)} | {tracking.Filt(3, 11, 2)}
    passing |= {tracking.Filt(5, 12, 1)}
    rules = filt_table.rectangles(passing)
    assert rules[2] == (2, 4, 9, 10)
    assert rules[1] == (5, 5, 12, 12)
    assert rules[0] is None


def test_the_nominal_setting_is_screened_and_the_table_holds_it():
    timing = filt_table.timings()
    result = filt_table.screen(tracking.NOMINAL, timing, filt_table.reference_jitter(), {"ss": timing["ss"]})
    assert filt_table.passes(result)
    assert 1.8e6 < result["bandwidth_high"] < 2e6
    table = json.loads((CASES / "filt_table.json").read_text())
    assert table["generated"].startswith("by model/filt_table.py")
    entry = next(item for item in table["accepted"] if item["word"] == tracking.NOMINAL.word)
    assert entry["step_constant"] <= filt_table.step_constant(result)
    assert {item["step_constant"] for item in table["accepted"] if item["r"] == tracking.NOMINAL.r} \
        == {entry["step_constant"]}
