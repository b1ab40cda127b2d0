import math
from pathlib import Path

import numpy as np
import pytest

from picklock.model import noise

CASES = Path(__file__).parent / "cases"
PERIOD = 1e-9
CHARGE = 5e-15


def kicked_edges(kick_times, shift_of_phase, cycles=400):
    """Rising edges of an oscillator with a slow drift, each kick moving every later edge."""
    count = np.arange(cycles)
    edges = count * PERIOD * (1 + 1e-9 * count)
    for kick in kick_times:
        phase = (kick + noise.KICK_WIDTH / 2 - edges[edges <= kick][-1]) / PERIOD
        edges = np.where(edges > kick, edges + shift_of_phase(phase), edges)
    return edges


# CROSSINGS AND ISF
def test_crossings_of_a_sine():
    time = np.linspace(0, 5e-9, 5001)
    wave = 0.9 + 0.8 * np.sin(2 * np.pi * time / PERIOD)
    edges = noise.crossings(time, wave, 0.9)
    assert np.allclose(edges, np.arange(1, 5) * PERIOD, atol=1e-14)
    falling = noise.crossings(time, 1.8 - wave, 0.9)
    assert np.allclose(falling, np.arange(0.5, 5) * PERIOD, atol=1e-14)


def test_isf_of_known_kicks():
    # A kick that lands at phase x moves later edges by -0.01 sin(2 pi x) periods, which is a
    # phase shift of 0.02 pi sin(2 pi x) rad.
    kick_times = 20.3 * PERIOD + np.arange(32) * (5 + 1 / 32) * PERIOD

    def shift(phase):
        return -0.01 * math.sin(2 * math.pi * phase) * PERIOD

    edges = kicked_edges(kick_times, shift)
    phases, sensitivities = noise.isf_samples(edges, kick_times, CHARGE, PERIOD)
    expected = 0.02 * math.pi * np.sin(2 * np.pi * phases) / CHARGE
    assert np.all(np.diff(phases) > 0)
    assert np.allclose(sensitivities, expected, atol=2e-3 * np.max(np.abs(expected)))
    index = np.argmin(np.abs(phases - 0.25))
    assert sensitivities[index] > 0.9 * 0.02 * math.pi / CHARGE


def test_isf_figures_of_a_sine_and_an_offset():
    phases = np.arange(64) / 64
    gamma_rms, gamma_dc = noise.isf_figures(phases, 0.6 * np.sin(2 * np.pi * phases), 1.0)
    assert gamma_rms == pytest.approx(0.6 / math.sqrt(2), rel=1e-3)
    assert abs(gamma_dc) < 1e-3
    gamma_rms, gamma_dc = noise.isf_figures(phases, 0.1 + 0 * phases, 2.0)
    assert gamma_rms == pytest.approx(0.2) and gamma_dc == pytest.approx(0.2)


def test_kick_without_edges_fails():
    with pytest.raises(noise.NoiseError):
        noise.isf_samples(np.arange(3) * PERIOD, [10 * PERIOD], CHARGE, PERIOD)


# RING NOISE WEIGHTING
def test_effective_isf_splits_baseband_and_carrier():
    sensitivity = np.full(12, 2.0)
    baseband = np.full((12, 3), 4.0)
    assert np.allclose(noise.ring_effective(sensitivity, baseband, np.full(12, 9.0)), 16.0)

    # A zero-mean ISF takes nothing from baseband and its mean square from the carrier.
    sensitivity = np.sin(2 * np.pi * np.arange(12) / 12)
    result = noise.ring_effective(sensitivity, np.full((12, 3), 100.0), np.full(12, 9.0))
    assert np.allclose(result, 4.5)


# INTEGRATION AND SUM
def test_flat_spectrum_jitter():
    frequency = np.geomspace(1e3, 1e9, 50)
    jitter = noise.integrate_jitter(frequency, np.full(50, -100.0), 1e9)
    assert jitter == pytest.approx(math.sqrt(2e-10 * (25e6 - 10e3)) / (2 * math.pi * 1e9), rel=1e-3)
    assert jitter * 1e12 == pytest.approx(11.25, abs=0.01)
    lower = noise.integrate_jitter(frequency, np.full(50, -106.0), 1e9)
    assert lower == pytest.approx(jitter / 10 ** 0.3, rel=1e-3)


def test_spectrum_that_misses_the_band_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(np.geomspace(1e5, 1e9, 20), np.full(20, -100.0), 1e9)
    with pytest.raises(noise.NoiseError):
        noise.integrate_jitter(np.geomspace(1e3, 1e9, 20), np.r_[np.full(19, -100.0), np.nan], 1e9)


def test_sources_add_in_power():
    assert noise.sum_sources({"vco": 3.0, "pumps": 4.0}) == pytest.approx(5.0)
    assert noise.sum_sources({"pumps": 4.0, "vco": 3.0}) == pytest.approx(5.0)
    assert noise.sum_sources({"vco": 1.0, "ai_bias": 1.0, "rp": 1.0, "bias": 1.0}) == pytest.approx(2.0)
    with pytest.raises(noise.NoiseError):
        noise.sum_sources({"vco": float("nan")})
    with pytest.raises(noise.NoiseError):
        noise.sum_sources({})


# NGSPICE OUTPUT
def test_device_noise_from_a_rawfile():
    vectors = noise.read_raw(CASES / "noise_good.raw")
    frequency, totals = noise.device_noise(vectors)
    assert list(frequency) == [1e3, 1e6]
    assert sorted(totals) == ["xprop.xrp.rbody", "xvco.xs1.xmn.msky130_fd_pr__nfet_01v8"]
    assert np.allclose(sum(totals.values()), vectors["onoise_spectrum"])
    own = noise.group_noise(totals, noise.VCO_OWN, noise.AI_MIRRORS)
    assert np.allclose(own, [3e-20, 2e-21])
    with pytest.raises(noise.NoiseError):
        noise.group_noise(totals, noise.AI_MIRRORS)


@pytest.mark.parametrize("name", ["noise_garbled.raw", "noise_short.raw", "missing.raw"])
def test_bad_rawfile_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / name)


def test_bad_wrdata_fails():
    with pytest.raises(noise.NoiseError):
        noise.read_columns(CASES / "noise_wrdata_garbled.txt", 3)
    with pytest.raises(noise.NoiseError):
        noise.read_columns(CASES / "missing.txt", 3)


def test_error_line_fails():
    noise.check_output("Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored\n", "deck")
    with pytest.raises(noise.NoiseError):
        noise.check_output("Error: no such vector v(ph4)\n", "deck")
    with pytest.raises(noise.NoiseError):
        noise.check_output("doAnalyses: TRAN:  Timestep too small\n", "deck")
