import math
from pathlib import Path

import numpy as np
import pytest

from picklock.model import noise

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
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
    names = noise.core_names((ROOT / "spice" / "vco_core.spice").read_text())
    own = noise.group_noise(totals, names["own"])
    assert np.allclose(own, [3e-20, 2e-21])
    with pytest.raises(noise.NoiseError):
        noise.group_noise(totals, names["mirrors"])


@pytest.mark.parametrize("name", ["noise_garbled.raw", "noise_short.raw", "missing.raw"])
def test_bad_rawfile_fails(name):
    with pytest.raises(noise.NoiseError):
        noise.read_raw(CASES / name)


def test_bad_wrdata_fails():
    names = {"gy": "xvco.xs1.gy", "sink": "xvco.xs1.sink"}
    with pytest.raises(noise.NoiseError):
        noise.ring_record(CASES, "noise_wrdata_garbled", names)
    with pytest.raises(noise.NoiseError):
        noise.ring_record(CASES, "missing", names)


# CORE NETS AND DEVICES
HIERARCHICAL = """.subckt vco_core vdd vss ph1 ph2 ph3 iai
xs1 vdd vss ph3 ph1 pbias nbias stage
xs2 vdd vss ph1 ph2 pbias nbias stage
xs3 vdd vss ph2 ph3 pbias nbias stage
xmdn iai iai vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
xmcp vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8
.ends
.subckt stage vdd vss in out pbias nbias
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
xmi1 gy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1
xmi2 sink nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=2
.ends
"""

# The flat form of an extraction: renumbered devices, fingers apart, a mirror written source first,
# continuation lines and a substrate of its own name.
FLAT = """.subckt vco_core vdd vss ph1 ph2 ph3 iai
X0 ph1 ph3 vss VSUBS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X1 ph2 ph1 vss VSUBS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X2 ph3 ph2 vss VSUBS sky130_fd_pr__nfet_01v8 w=6.5 l=0.15
X3 xs1_gy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=22.5 l=1
X4 vdd pbias xs1_gy vdd
+ sky130_fd_pr__pfet_01v8 w=22.5 l=1
X5 xs2_gy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1
X6 xs3_gy pbias vdd vdd sky130_fd_pr__pfet_01v8 w=45 l=1
X7 xs1_sink nbias vss VSUBS sky130_fd_pr__nfet_01v8 w=30 l=2
X8 xs2_sink nbias vss VSUBS sky130_fd_pr__nfet_01v8 w=30 l=2
X9 xs3_sink nbias vss VSUBS sky130_fd_pr__nfet_01v8 w=30 l=2
X10 iai iai vss VSUBS sky130_fd_pr__nfet_01v8 w=4 l=2
C0 ph1 vss 12.5f
.ends
"""


def test_core_names_of_the_schematic():
    names = noise.core_names(HIERARCHICAL)
    assert names["gy"] == "xvco.xs1.gy" and names["sink_nets"][2] == "xvco.xs3.sink"
    assert names["mirror_i1"].search("xvco.xs1.xmi1.msky130_fd_pr__pfet_01v8")
    assert not names["mirror_i1"].search("xvco.xs2.xmi1.msky130_fd_pr__pfet_01v8")
    assert names["mirror_i2"].search("xvco.xs1.xmi2.msky130_fd_pr__nfet_01v8")
    assert names["own"].search("xvco.xs3.xmn.msky130_fd_pr__nfet_01v8")
    for path in ("xvco.xs1.xmi1.m", "xvco.xmdn.m", "xvco.xmcp.m"):
        assert not names["own"].search(path)


def test_core_names_of_a_flat_extraction():
    names = noise.core_names(FLAT)
    assert names["gy"] == "xvco.xs1_gy" and names["gy_nets"] == ["xvco.xs1_gy", "xvco.xs2_gy", "xvco.xs3_gy"]
    assert names["mirror_i1"].search("xvco.x3.msky130_fd_pr__pfet_01v8")
    assert names["mirror_i1"].search("xvco.x4.msky130_fd_pr__pfet_01v8")
    assert not names["mirror_i1"].search("xvco.x5.msky130_fd_pr__pfet_01v8")
    assert names["mirror_i2"].search("xvco.x7.msky130_fd_pr__nfet_01v8")
    assert names["own"].search("xvco.x0.msky130_fd_pr__nfet_01v8")
    assert not names["own"].search("xvco.x10.msky130_fd_pr__nfet_01v8")
    assert not names["own"].search("xvco.x3.msky130_fd_pr__pfet_01v8")


def test_core_names_fail_without_a_mirror():
    with pytest.raises(noise.NoiseError):
        noise.core_names(FLAT.replace("X7 xs1_sink", "X7 xs1_other"))
    with pytest.raises(noise.NoiseError):
        noise.core_names(".subckt nokit_core a b\n.ends\n")


def test_error_line_fails():
    noise.check_output("Warning: redefinition of .subckt sky130_fd_sc_hd__inv_1, ignored\n", "deck")
    with pytest.raises(noise.NoiseError):
        noise.check_output("Error: no such vector v(ph4)\n", "deck")
    with pytest.raises(noise.NoiseError):
        noise.check_output("doAnalyses: TRAN:  Timestep too small\n", "deck")
