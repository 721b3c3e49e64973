import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dividers  # noqa: E402
import spicerun  # noqa: E402

VDD = 1.2
PERIOD = 1.5
STOP = 60.0
SMP_PERIOD = 6.3
SMP_WIDTH = 3.0


def square(time, toggles):
    """Logic waveform that starts low and toggles at the given times."""
    state = np.zeros(time.shape, dtype=int)
    for moment in toggles:
        state = state + (time >= moment)
    return VDD * (state % 2)


def synthetic(count_offset=0, ckv8_ratio=8, post_ratios=None, stray_cks=()):
    """Ideal waveforms of one run: the counter starts at rst release, cks half a period after a count."""
    post_ratios = post_ratios or {1: 1, 2: 2, 4: 4}
    time = np.arange(0.0, STOP, 0.005)
    rises = np.arange(0.5, STOP, PERIOD)
    falls = rises + PERIOD / 2
    clock = square(time, np.sort(np.concatenate([rises, falls])))
    counted = rises[rises > dividers.RST_FALL]
    count = np.zeros(time.shape, dtype=int)
    for moment in counted:
        count = count + (time >= moment + 0.1)
    count = count % ckv8_ratio
    waves = {"time": time * 1e-9, "ckv": clock, "ckv_d": clock}
    waves["ckv8"] = VDD * (count >= ckv8_ratio // 2)
    for bit in range(3):
        waves[f"xdiv.b{bit}"] = VDD * ((count >> bit) & 1)

    # cks at the first falling edge after each smp rise, ckr one period later
    smp_rises = np.arange(dividers.SMP_DELAY, STOP, SMP_PERIOD)
    cks_rises = np.array([falls[falls > moment][0] + 0.1 for moment in smp_rises])
    waves["smp"] = square(time, np.sort(np.concatenate([smp_rises, smp_rises + SMP_WIDTH])))
    stray = np.asarray(stray_cks, dtype=float)
    waves["cks"] = square(time, np.sort(np.concatenate([cks_rises, cks_rises + SMP_WIDTH, stray, stray + 0.3])))
    waves["ckr"] = square(time, np.sort(np.concatenate([cks_rises + PERIOD, cks_rises + PERIOD + SMP_WIDTH])))
    held = np.zeros(time.shape, dtype=int)
    for moment in cks_rises:
        sampled = (np.sum(counted < moment) + count_offset) % 8
        held = np.where(time >= moment + 0.1, sampled, held)
    for bit in range(3):
        waves[f"vpa_q[{bit}]"] = VDD * ((held >> bit) & 1)
    for ratio, name in dividers.OUTPUTS.items():
        chosen = rises[::post_ratios[ratio]]
        waves[name] = square(time, np.sort(np.concatenate([chosen, chosen + post_ratios[ratio] * PERIOD / 2])))
    waves["ref_in"] = square(time, [2.5, 12.5, 22.5, 32.5])
    waves["ref_b"] = square(time, [2.7, 12.7, 22.7, 32.7])
    return waves


def test_clean_run_has_no_errors():
    result = dividers.analyse(synthetic(), VDD, STOP)
    assert result["errors"] == {"ckv8": 0, "clk_out1": 0, "clk_out2": 0, "clk_out4": 0, "vpa_q": 0}
    assert result["period"] == pytest.approx(PERIOD, abs=1e-3)
    assert result["cks_after_count"] == pytest.approx(PERIOD / 2, abs=0.01)
    assert result["cks_before_count"] == pytest.approx(PERIOD / 2, abs=0.01)
    assert result["ckr_after_cks"] == pytest.approx(PERIOD, abs=0.01)
    assert result["ref_b_delay"] == pytest.approx(0.2, abs=0.01)


def test_count_off_by_one_is_caught():
    result = dividers.analyse(synthetic(count_offset=1), VDD, STOP)
    assert result["errors"]["vpa_q"] > 0


def test_stray_cks_is_caught():
    result = dividers.analyse(synthetic(stray_cks=[dividers.SMP_DELAY + SMP_PERIOD + SMP_WIDTH + 1.0]), VDD, STOP)
    assert result["errors"]["vpa_q"] == 1


def test_wrong_ratios_are_caught():
    result = dividers.analyse(synthetic(post_ratios={1: 1, 2: 4, 4: 2}), VDD, STOP)
    assert result["errors"]["clk_out2"] > 0 and result["errors"]["clk_out4"] > 0
    assert result["errors"]["clk_out1"] == 0


def test_divide_by_six_is_caught():
    result = dividers.analyse(synthetic(ckv8_ratio=6), VDD, STOP)
    assert result["errors"]["ckv8"] > 0


def test_expected_counts_wrap_from_the_anchor():
    inputs = np.arange(10.0)
    assert list(dividers.expected_counts(inputs, 2.0, [2.5, 3.5, 6.5])) == [4, 5, 0]
    with pytest.raises(ValueError):
        dividers.expected_counts(inputs, 2.2, [3.0])
    with pytest.raises(ValueError):
        dividers.expected_counts(inputs, 5.0, [3.0])


def test_sampled_counts_take_the_msb_first():
    time = np.array([0.0, 1.0])
    high, low = np.array([1.2, 1.2]), np.array([0.0, 0.0])
    assert list(dividers.sampled_counts(time, [high, low, high], [0.5], 0.6)) == [5]


def test_nearest_changes_both_sides():
    before, after = dividers.nearest_changes([1.0, 3.0, 5.0], [2.0, 3.5])
    assert before == pytest.approx([1.0, 0.5])
    assert after == pytest.approx([1.0, 1.5])
    with pytest.raises(ValueError):
        dividers.nearest_changes([1.0], [2.0])


def test_missing_outputs_raise():
    waves = synthetic()
    waves["cks"] = np.zeros_like(waves["cks"])
    with pytest.raises(spicerun.SimulationError):
        dividers.analyse(waves, VDD, STOP)
    waves = synthetic()
    del waves["ckv8"]
    with pytest.raises(KeyError):
        dividers.analyse(waves, VDD, STOP)


def test_missing_dco_level_stops_the_bench(monkeypatch):
    monkeypatch.setattr(dividers, "DCO_LEVEL", "spice/no_such_level.sp")
    with pytest.raises(spicerun.SimulationError, match="no_such_level"):
        dividers.main()


def test_plan_covers_the_slowest_period():
    settings = dividers.plan(1.0, 2.0)
    assert settings["maxstep"] == pytest.approx(1.0 / dividers.STEPS_PER_CYCLE)
    assert settings["stop"] - dividers.WINDOW_START >= 8 * dividers.LEAST_CKV8_PERIODS * 2.0
    assert settings["smp_width"] >= 2.0 and settings["smp_period"] - settings["smp_width"] >= 2.0
