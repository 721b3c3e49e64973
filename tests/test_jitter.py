import math

import numpy as np
import pytest

from model import jitter
from model.noise import PeriodNoise

PERIOD = 1 / 600e6
EDGES = 240_000


def modulated(amplitude, frequency, count=EDGES):
    n = np.arange(count)
    return n * PERIOD + amplitude * np.sin(2 * math.pi * frequency * n * PERIOD)


def test_sinusoidal_modulation_integrates_to_its_rms():
    edges = modulated(10e-12, 1.03e6)
    assert jitter.jitter(edges, PERIOD) == pytest.approx(10e-12 / math.sqrt(2), rel=0.01)


def test_tones_outside_the_band_are_left_out():
    inside = modulated(4e-12, 2.1e6)
    below = modulated(20e-12, 3.3e3) - np.arange(EDGES) * PERIOD
    above = modulated(20e-12, 60.7e6) - np.arange(EDGES) * PERIOD
    alone = jitter.jitter(inside, PERIOD)
    assert jitter.jitter(inside + below + above, PERIOD) == pytest.approx(alone, rel=0.03)
    assert jitter.jitter(modulated(20e-12, 3.3e3), PERIOD) < 0.5e-12
    assert jitter.jitter(modulated(20e-12, 60.7e6), PERIOD) < 0.1e-12


def test_band_edges_are_respected():
    edges = modulated(10e-12, 20e6)
    assert jitter.jitter(edges, PERIOD, band=(10e3, 25e6)) == pytest.approx(10e-12 / math.sqrt(2), rel=0.01)
    assert jitter.jitter(edges, PERIOD, band=(10e3, 15e6)) < 0.1e-12
    assert jitter.jitter(edges, PERIOD, band=(25e6, 40e6)) < 0.1e-12


def test_white_period_jitter_gives_a_random_walk_spectrum():
    sigma = 1e-12
    rng = np.random.default_rng(3)
    edges = np.cumsum(PERIOD + rng.normal(0, sigma, EDGES))
    frequency, density = jitter.spectrum(jitter.phase_error(edges, PERIOD), 1 / PERIOD)
    inside = (frequency >= 1e6) & (frequency <= 10e6)
    expected = sigma ** 2 / (PERIOD * 2 * math.pi ** 2 * frequency[inside] ** 2)
    assert np.mean(density[inside] / expected) == pytest.approx(1.0, rel=0.05)

    low, high = 100e3, 25e6
    rms = jitter.integrated_rms(frequency, density, (low, high))
    assert rms == pytest.approx(sigma * math.sqrt((1 / low - 1 / high) / (PERIOD * 2 * math.pi ** 2)), rel=0.1)


def test_garbled_edges_fail():
    edges = modulated(1e-12, 1e6)
    with pytest.raises(ValueError):
        jitter.jitter(np.delete(edges, 1000), PERIOD)
    with pytest.raises(ValueError):
        jitter.jitter(edges[::-1], PERIOD)
    broken = edges.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError):
        jitter.jitter(broken, PERIOD)
    with pytest.raises(ValueError):
        jitter.jitter(edges[:50_000], PERIOD)
    with pytest.raises(ValueError):
        jitter.jitter(edges, PERIOD, band=(10e3, 400e6))
    with pytest.raises(ValueError):
        jitter.jitter([], PERIOD)


def test_period_noise_white_part():
    noise = PeriodNoise(white=2e-15, period=PERIOD, seed=4)
    deltas = noise.draw(100_000)
    assert np.std(deltas) == pytest.approx(2e-15, rel=0.02)
    assert np.all(PeriodNoise(white=2e-15, period=PERIOD, seed=4).draw(10) == deltas[:10])
    assert not PeriodNoise()
    with pytest.raises(ValueError):
        PeriodNoise(white=-1.0)


def test_period_noise_flicker_is_one_over_f():
    h = 1e-14
    noise = PeriodNoise(flicker=h, period=PERIOD, seed=5)
    y = noise.draw(2 ** 20) / PERIOD
    frequency, density = jitter.spectrum(y, 1 / PERIOD)
    for low in (1e5, 1e6, 1e7):
        inside = (frequency >= low) & (frequency < 2 * low)
        assert np.mean(density[inside] * frequency[inside]) == pytest.approx(h, rel=0.15)


def high_passed_walk(count=EDGES, seed=8):
    """A random walk of edge delays with its slow part removed, as a loop would, and the walk."""
    rng = np.random.default_rng(seed)
    walk = np.cumsum(rng.normal(0, 0.2e-12, count))
    kernel = np.ones(601) / 601
    slow = np.convolve(walk, kernel, mode="same")
    return walk - slow, walk


def welch_rms(values):
    frequency, density, _, _, _ = jitter.cross_spectra(values, values, 1 / PERIOD)
    return jitter.integrated_rms(frequency, density, (frequency[1], 25e6))


def test_coherent_part_of_a_filtered_source():
    passed, walk = high_passed_walk()
    rng = np.random.default_rng(9)
    other = rng.normal(0, 3e-12, EDGES) + 5e-12 * np.sin(2 * math.pi * 1.7e6 * np.arange(EDGES) * PERIOD)
    expected = welch_rms(passed)
    assert jitter.coherent_rms(passed + other, walk, 1 / PERIOD) == pytest.approx(expected, rel=0.1)
    assert jitter.coherent_rms(2 * passed + other, walk, 1 / PERIOD) == pytest.approx(2 * expected, rel=0.1)
    assert jitter.coherent_rms(other, walk, 1 / PERIOD) < 0.15 * welch_rms(other)


def test_coherent_part_refuses_garbled_input():
    passed, walk = high_passed_walk(20_000)
    with pytest.raises(ValueError):
        jitter.coherent_rms(passed, walk[:-1], 1 / PERIOD)
    broken = walk.copy()
    broken[10] = np.inf
    with pytest.raises(ValueError):
        jitter.coherent_rms(passed, broken, 1 / PERIOD)
    with pytest.raises(ValueError):
        jitter.coherent_rms(passed[:40], walk[:40], 1 / PERIOD)


def test_single_sideband_level_of_a_known_density():
    # 1e-30 s^2/Hz of time error on 600 MHz: (2 pi 600e6)^2 * 1e-30 / 2 = 7.106e-12, -111.48 dBc/Hz
    level = jitter.ssb_dbc([1e6, 2e6], [1e-30, 4e-30], 600e6)
    assert level[0] == pytest.approx(-111.48, abs=0.01)
    assert level[1] - level[0] == pytest.approx(6.02, abs=0.01)
    with pytest.raises(ValueError):
        jitter.ssb_dbc([1e6], [-1e-30], 600e6)
    with pytest.raises(ValueError):
        jitter.ssb_dbc([1e6], [1e-30], 0.0)


def test_welch_density_of_white_time_error_holds_its_variance():
    rng = np.random.default_rng(4)
    values = rng.normal(0, 2e-12, EDGES)
    frequency, density = jitter.welch_density(values, 1 / PERIOD)
    # a flat one-sided density of 2 sigma^2 / rate
    inside = (frequency > 1e6) & (frequency < 250e6)
    assert np.mean(density[inside]) == pytest.approx(2 * (2e-12) ** 2 * PERIOD, rel=0.05)
    with pytest.raises(ValueError):
        jitter.welch_density(values[:20], 1 / PERIOD)
