import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import noise  # noqa: E402
import spicerun  # noqa: E402

PERIOD = 1 / 600e6
HALF = PERIOD / 2


def test_kick_plan_spreads_every_leading_subset():
    times = noise.kick_plan(PERIOD, 24, start_cycle=8, spacing=3, stride=7)
    phases = np.mod(times / PERIOD, 1.0)
    assert np.all(np.diff(times) > 2 * PERIOD)
    assert sorted(np.round(phases * 24 - 0.5).astype(int)) == list(range(24))
    assert np.ptp(phases[:8]) > 0.8
    with pytest.raises(ValueError):
        noise.kick_plan(PERIOD, 24, stride=6)


def test_kick_phases_from_the_edges_before():
    rises = np.arange(10) * PERIOD + 0.3e-9
    phases = noise.kick_phases([0.3e-9 + 2.25 * PERIOD, 0.3e-9 + 5.9 * PERIOD], rises)
    assert phases == pytest.approx([0.25, 0.9])
    with pytest.raises(ValueError):
        noise.kick_phases([0.1e-9], rises)


def kicked_edges(shifts, kick_cycles, count=80):
    """Edges every half period, each kick delaying every edge from the next one on."""
    reference = np.arange(count) * HALF
    kicked = reference.copy()
    for shift, cycle in zip(shifts, kick_cycles):
        kicked[reference > cycle * PERIOD] += shift
    return reference, kicked


def test_kick_delays_recovers_each_shift_with_its_sign():
    shifts = [1e-12, -0.5e-12, 2e-12, 0.0]
    cycles = [5.3, 8.6, 11.1, 14.7]
    reference, kicked = kicked_edges(shifts, cycles)
    delays = noise.kick_delays(reference, kicked, np.array(cycles) * PERIOD)
    assert delays == pytest.approx(shifts, abs=1e-18)
    swapped = noise.kick_delays(kicked, reference, np.array(cycles) * PERIOD)
    assert swapped == pytest.approx([-s for s in shifts], abs=1e-18)


def test_kick_delays_skips_the_edges_right_after_a_kick():
    reference, kicked = kicked_edges([1e-12], [5.3])
    first = np.searchsorted(reference, 5.3 * PERIOD)
    kicked[first] += 5e-12
    assert noise.kick_delays(reference, kicked, [5.3 * PERIOD]) == pytest.approx([1e-12], abs=1e-18)


def test_kick_delays_refuses_garbled_edges():
    reference, kicked = kicked_edges([1e-12, 1e-12], [5.3, 5.9])
    with pytest.raises(ValueError):
        noise.kick_delays(reference, kicked, [5.3 * PERIOD, 5.9 * PERIOD])
    with pytest.raises(ValueError):
        noise.kick_delays(reference, np.delete(kicked, 30), [5.3 * PERIOD])
    with pytest.raises(ValueError):
        noise.kick_delays(reference[::-1], kicked, [5.3 * PERIOD])
    with pytest.raises(ValueError):
        noise.kick_delays(reference[:3], kicked[:3], [0.1 * PERIOD])


def test_periodic_interpolation_wraps():
    values = noise.periodic([0.25, 0.75], [1.0, 3.0], np.array([0.0, 0.5, 1.25, -0.25]))
    assert values == pytest.approx([2.0, 2.0, 1.0, 3.0])


def test_white_and_flicker_of_a_known_spectrum():
    frequency = np.logspace(3, 10, 71)
    density = 4e-24 + 2e-17 / frequency
    white, flicker = noise.white_and_flicker(frequency, density, 600e6)
    assert white == pytest.approx(4e-24 + 2e-17 / 600e6, rel=1e-3)
    assert flicker == pytest.approx(2e-17, rel=1e-3)
    assert noise.white_and_flicker(frequency, np.full(71, 4e-24), 600e6)[1] == pytest.approx(0, abs=1e-30)
    with pytest.raises(ValueError):
        noise.white_and_flicker(frequency, -density, 600e6)
    with pytest.raises(ValueError):
        noise.white_and_flicker(frequency[30:], density[30:], 600e6)


def test_groups_of_the_core_devices():
    assert noise.group_of("XMP_p0") == "main"
    assert noise.group_of("xmn_n") == "main"
    assert noise.group_of("XMXP_n2") == "cross"
    assert noise.group_of("XMHEAD") == "starving"
    assert noise.group_of("XMGATEN") == "starving"
    assert noise.group_of("XMSTRK5_p") == "bank"
    assert noise.group_of("XMSPVT0_n2") == "bank"
    assert noise.group_of("XMPDPVT4_n") == "bank"
    assert noise.group_of("XMCLACQ0_p2") == "bank"
    assert noise.group_of("XMNDPTRK3") == "bank"
    with pytest.raises(ValueError):
        noise.group_of("XCPVT0_n2")


def test_core_devices_reads_only_dco_core():
    netlist = """.subckt dco_buf p n ckv ckv_d vdd vss
XMP_inp a1 p vdd vdd sg13_lv_pmos w=2.5u l=0.13u
.ends
.subckt dco_core en p n vdd vss
XMP_p0 p0 n gate_p0 vdd sg13_lv_pmos w=16u l=0.26u ng=1 m=1
XCPVT0_n2 n2 pvt_x0_n2 cap_cmim w=9.77e-6 l=9.77e-6 m=1
XMN_p0 p0 n vss_r vss sg13_lv_nmos w=10u l=0.26u ng=1 m=1
.ends
"""
    assert noise.core_devices(netlist) == [("xmp_p0", "sg13_lv_pmos"), ("xmn_p0", "sg13_lv_nmos")]
    with pytest.raises(noise.NoiseError):
        noise.core_devices(".subckt dco_buf a b\n.ends\n")


def flat(value, points=32):
    return np.full(points, value)


def test_jitter_parameters_of_a_flat_sensitivity():
    g, w, k = 1e-12 / 1e-15, 1e-23, 1e-17
    sensitivity = {"p": flat(g)}
    sigma, h, diffusion, coefficient = noise.jitter_parameters(
        PERIOD, sensitivity, {"m": {"p": flat(w)}}, {"m": {"p": flat(k)}})
    assert sigma == pytest.approx(math.sqrt(g * g * w / 2 * PERIOD))
    assert h == pytest.approx(g * g * k)
    assert diffusion["m"] == pytest.approx(g * g * w / 2)


def test_jitter_parameters_weigh_the_phase_of_the_noise():
    phases = np.arange(32) / 32
    g = np.where(phases < 0.5, 2.0, -2.0)
    on_first = np.where(phases < 0.5, 1.0, 0.0)
    on_second = 1.0 - on_first
    first = noise.jitter_parameters(PERIOD, {"p": g}, {"m": {"p": on_first}}, {"m": {"p": on_first}})
    second = noise.jitter_parameters(PERIOD, {"p": g}, {"m": {"p": on_second}}, {"m": {"p": on_second}})
    both = noise.jitter_parameters(PERIOD, {"p": g}, {"m": {"p": flat(1.0)}}, {"m": {"p": flat(1.0)}})
    assert first[1] == pytest.approx(1.0) and second[1] == pytest.approx(1.0)
    assert both[1] == pytest.approx(0.0, abs=1e-12)
    assert first[0] == pytest.approx(second[0]) == pytest.approx(both[0] / math.sqrt(2))


def test_jitter_parameters_add_a_shared_source_coherently():
    both = {"m": {"p": flat(1.0), "n": flat(1.0)}}
    sensitivity = {"p": flat(1.0), "n": flat(1.0)}
    shared = noise.jitter_parameters(PERIOD, sensitivity, both, both, shared={"m"})
    local = noise.jitter_parameters(PERIOD, sensitivity, both, both)
    own = noise.jitter_parameters(PERIOD, sensitivity, {"a": {"p": flat(1.0)}, "b": {"n": flat(1.0)}},
                                  {"a": {"p": flat(1.0)}, "b": {"n": flat(1.0)}})
    assert shared[1] == pytest.approx(4.0)
    assert shared[0] == pytest.approx(math.sqrt(2) * local[0])
    assert local[1] == pytest.approx(2.0) and own[1] == pytest.approx(2.0)
    with pytest.raises(ValueError):
        noise.jitter_parameters(0.0, {"p": flat(1.0)}, {"m": {"p": flat(1.0)}}, {"m": {"p": flat(1.0)}})


def test_phase_noise_of_white_and_flicker():
    # 1e-18 s^2/s of edge diffusion at 600 MHz gives 3.6e-13 /Hz at 1 MHz
    assert noise.phase_noise(600e6, 1e-18, 0.0, 1e6) == pytest.approx(10 * math.log10(0.36e-12), abs=1e-6)
    assert noise.phase_noise(600e6, 0.0, 2e-13, 1e6) == pytest.approx(10 * math.log10(3.6e-14), abs=1e-6)
    assert noise.phase_noise(600e6, 1e-18, 0.0, 2e6) == pytest.approx(noise.phase_noise(600e6, 1e-18, 0.0, 1e6) - 6.0206)
    with pytest.raises(ValueError):
        noise.phase_noise(600e6, 0.0, 0.0, 1e6)


def test_read_noise_fails_on_a_missing_or_short_file(tmp_path):
    devices = [("xmp_p", "sg13_lv_pmos"), ("xmn_p", "sg13_lv_nmos")]
    with pytest.raises(OSError):
        noise.read_noise(tmp_path / "none.dat", devices)
    path = tmp_path / "short.dat"
    path.write_text("1e3 2e-9\n1e4 1e-9\n")
    with pytest.raises(spicerun.SimulationError):
        noise.read_noise(path, devices)
    path.write_text("1e3 2e-9 1e3 3e-9\n1e4 1e-9 1e4 2e-9\n")
    frequency, density = noise.read_noise(path, devices)
    assert density["xmp_p"] == pytest.approx([4e-18, 1e-18])
    assert density["xmn_p"] == pytest.approx([9e-18, 4e-18])
