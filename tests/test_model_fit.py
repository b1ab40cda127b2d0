from pathlib import Path

import numpy as np
import pytest

from picklock.model import fit

CASES = Path(__file__).parent / "cases"
FILTER_NAMES = ["g_prop", "c_prop", "c_prop_bare", "c_int"]


def test_printed_reads_every_figure():
    values = fit.printed((CASES / "fit_output_good.txt").read_text(), FILTER_NAMES)
    assert values["c_int"] == pytest.approx(7.90033e-12)
    assert values["c_prop"] > values["c_prop_bare"]


def test_printed_refuses_a_garbled_or_missing_figure():
    with pytest.raises(fit.FitError):
        fit.printed((CASES / "fit_output_garbled.txt").read_text(), ["c_prop"])
    with pytest.raises(fit.FitError):
        fit.printed((CASES / "fit_output_garbled.txt").read_text(), ["c_int"])
    with pytest.raises(fit.FitError):
        fit.printed((CASES / "fit_output_good.txt").read_text(), ["c_missing"])
    with pytest.raises(fit.FitError):
        fit.printed("", FILTER_NAMES)


def test_an_ngspice_error_line_fails_the_run():
    with pytest.raises(fit.FitError):
        fit.check_output((CASES / "fit_output_error.txt").read_text(), "fit_filter")
    fit.check_output((CASES / "fit_output_good.txt").read_text(), "fit_filter")


def square_wave(frequency, stop, duty=0.5, step=5e-12, delay=0.0):
    time = np.arange(0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where((phase < duty) & (time >= delay), 1.8, 0.0)


def test_ring_frequency_counts_periods_not_edges():
    time, wave = square_wave(1.23e9, 10e-9)
    assert fit.ring_frequency(time, wave, 0.9) == pytest.approx(1.23e9, rel=2e-3)
    assert fit.ring_frequency(time[:600], wave[:600], 0.9) is None


def test_duty_cycle_of_a_divider_output():
    time, wave = square_wave(50e6, 90e-9, duty=0.45, delay=1e-9)
    duty, period = fit.duty_cycle(time, wave, 0.9)
    assert duty == pytest.approx(0.45, abs=1e-3)
    assert period == pytest.approx(20e-9, rel=1e-3)
    time, wave = square_wave(50e6, 90e-9, duty=0.55, delay=1e-9)
    assert fit.duty_cycle(time, wave, 0.9)[0] == pytest.approx(0.55, abs=1e-3)


def test_tap_tau_of_a_single_exponential_and_of_a_slow_tail():
    time = np.arange(0, 2e-6, 0.5e-9)
    switch, tau = 5e-9, 80e-9
    vint = np.where(time < switch, 0.5, 1.3 - 0.8 * np.exp(-(time - switch) / tau))
    assert fit.tap_tau(time, vint, switch) == pytest.approx(tau, rel=0.02)

    falling = np.where(time < switch, 1.3, 0.5 + 0.8 * np.exp(-(time - switch) / tau))
    assert fit.tap_tau(time, falling, switch) == pytest.approx(tau, rel=0.02)

    # A fast charge share followed by a slow recovery is not allowed to look fast.
    shared = np.where(time < switch, 0.5, 1.3 - 0.8 * (0.5 * np.exp(-(time - switch) / 5e-9)
                                                      + 0.5 * np.exp(-(time - switch) / 200e-9)))
    assert fit.tap_tau(time, shared, switch) > 100e-9

    with pytest.raises(fit.FitError):
        fit.tap_tau(time, np.full_like(time, 0.5), switch)


def test_dac_table_sums_the_bits():
    unit = 4e-6
    measured = {code: unit * (8 + code) for code in fit.TRIM_CODES}
    table, error = fit.dac_table(measured)
    assert table[0] == pytest.approx(32e-6)
    assert table[21] == pytest.approx(unit * 29)
    assert abs(error) < 1e-12
    measured[31] *= 1.1
    assert fit.dac_table(measured)[1] == pytest.approx(-1 / 11, rel=1e-6)


def test_reciprocal_fit_reproduces_a_period_linear_in_code():
    codes = np.array(fit.MEASURED_BANDS)
    frequencies = 1 / (0.6e-9 + 0.025e-9 * codes)
    coefficients = fit.reciprocal_fit(codes, frequencies)
    assert 1 / np.polyval(coefficients, 26) == pytest.approx(1 / (0.6e-9 + 0.65e-9), rel=1e-9)


def test_unknown_part_is_refused(tmp_path):
    with pytest.raises(fit.FitError):
        fit.fit("header.spice", "cells.spice", 1.8, "tt", tmp_path, parts=["mixer"])


def test_integrating_capacitance_from_the_change_of_slope():
    time = np.arange(0, 300e-9, 0.2e-9)
    start, current, capacitance, leak = 60e-9, 5e-6, 7.9e-12, -2e3
    volts = 0.9 + leak * time + np.where(time > start, current / capacitance * (time - start), 0.0)
    assert fit.integrating_capacitance(time, volts, start, current) == pytest.approx(capacitance, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.integrating_capacitance(time, 0.9 + leak * time, start, current)


def test_filter_pole_gives_rp_and_the_capacitance_across_it():
    time = np.arange(0, 460e-9, 0.2e-9)
    start, current, resistance, capacitance = 60e-9, 5e-6, 40e3, 0.6e-12
    tau = resistance * capacitance
    rise = np.where(time > start, current * resistance * (1 - np.exp(-(time - start) / tau)), 0.0)
    found_r, found_c = fit.filter_pole(time, 0.01 + rise, start, current)
    assert found_r == pytest.approx(resistance, rel=1e-3)
    assert found_c == pytest.approx(capacitance, rel=0.02)
    with pytest.raises(fit.FitError):
        fit.filter_pole(time, 0.01 - rise, start, current)


def test_steps_hold_each_value_for_its_window():
    assert fit.steps([0, 1e-7, 2e-7], [0, 1.8, 0]) == "0 0 1.000000e-07 0 1.010000e-07 1.8 2.000000e-07 1.8 2.010000e-07 0"
    assert fit.hold("up", "up", 0, "0 0 1n 1.8", cold=True) == "vup up 0 0"
    assert fit.hold("up", "up", 0, "0 0 1n 1.8", cold=False) == "vup up 0 pwl(0 0 1n 1.8)"


def test_settled_charge_sees_through_a_damped_ring():
    cycles = np.arange(20)
    for constant in (0.6e-15, -0.4e-15):
        charge = constant + 7e-15 * np.exp(-0.03 * cycles) * np.cos(0.6 * cycles + 2.0)
        fixed, ringing = fit.settled_charge(charge)
        assert fixed == pytest.approx(constant, abs=0.02e-15)
        assert ringing == pytest.approx(7e-15, rel=0.05)
    steady = np.full(20, 0.3e-15)
    assert fit.settled_charge(steady)[0] == pytest.approx(0.3e-15, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.settled_charge(np.random.default_rng(1).normal(0, 1e-15, 20))


def test_point_node_moves_only_the_point_index():
    assert fit.point_node("xvco0.x3.p2", 3) == "xvco3.x3.p2"
    assert fit.point_node("ph1_0", 2) == "ph1_2"
    assert fit.point_node("vpropb4", 0) == "vpropb0"
    assert fit.point_node("band5", 1) is None
    assert fit.point_node("en_vco", 1) is None
    assert fit.point_node("xen.a_27_47#", 1) is None


def cold_ring(band, tap, shift):
    """A single ring's cold state in which the band and the point each add their own part."""
    level = {"lo": 0.5, "mid": 0.9, "hi": 1.3}[tap]
    return {"vdd": 1.8, "band5": 1.8 * (band >> 5 & 1), "m.xvco0.x1#body": 9.0, "vint0": level,
            "vprop0": 0.9 + shift, "xvco0.x3.p2": level, "xvco0.xs1_bot0": 0.3 + 0.01 * band}


def test_vco_cold_state_adds_the_point_to_the_band():
    points = fit.vco_points(6)
    rings = {(6, "lo", 0.0): cold_ring(6, "lo", 0.0)}
    rings.update({(0, tap, shift): cold_ring(0, tap, shift) for _, tap, shift in fit.vco_points(0)})
    found = fit.vco_cold_state(rings, 6, points)
    assert found["band5"] == 0 and found["vdd"] == 1.8
    assert "m.xvco0.x1#body" not in found
    for k, (_, tap, shift) in enumerate(points):
        assert found[f"vint{k}"] == pytest.approx({"lo": 0.5, "mid": 0.9, "hi": 1.3}[tap])
        assert found[f"xvco{k}.x3.p2"] == pytest.approx(found[f"vint{k}"])
        assert found[f"xvco{k}.xs1_bot0"] == pytest.approx(0.36)
    assert "vint3" not in found

    gain = fit.vco_cold_state(rings, 0, fit.vco_points(0))
    assert gain["vprop3"] == pytest.approx(0.9 - fit.PROP_STEP)
    assert gain["vprop4"] == pytest.approx(0.9 + fit.PROP_STEP)
    assert gain["xvco4.xs1_bot0"] == pytest.approx(0.3)

    # The check band runs the middle tap alone, so its ring 0 moves by band 0's middle ring.
    rings[(26, "lo", 0.0)] = cold_ring(26, "lo", 0.0)
    check = fit.vco_cold_state(rings, 26, fit.vco_points(26))
    assert check["vint0"] == pytest.approx(0.9)
    assert check["xvco0.xs1_bot0"] == pytest.approx(0.56)
    assert check["band5"] == 0


def test_vco_cold_state_refuses_a_missing_ring_or_node():
    rings = {(0, tap, shift): cold_ring(0, tap, shift) for _, tap, shift in fit.vco_points(0)}
    with pytest.raises(fit.FitError):
        fit.vco_cold_state(rings, 6, fit.vco_points(6))
    rings[(6, "lo", 0.0)] = cold_ring(6, "lo", 0.0)
    del rings[(0, "hi", 0.0)]["vint0"]
    with pytest.raises(fit.FitError):
        fit.vco_cold_state(rings, 6, fit.vco_points(6))


def ring_edges(settle_tau, stop, creep=0.0, start=2e-9, frequency=700e6):
    """Rising edges of a ring that starts 10% slow and closes on its frequency with settle_tau."""
    edges, time = [], start
    while time < stop:
        edges.append(time)
        elapsed = time - start
        time += 1 / (frequency * (1 - 0.1 * np.exp(-elapsed / settle_tau) + creep * elapsed))
    return np.array(edges)


def test_ring_settling_finds_the_half_percent_point():
    tau = 10e-9
    settle, final = fit.ring_settling(ring_edges(tau, 600e-9), 2e-9)
    # 10% falls to 0.5% after tau ln 20; the four-cycle window reads it about two cycles late.
    assert settle == pytest.approx(tau * np.log(20) + 2 / 700e6, abs=2e-9)
    assert final == pytest.approx(700e6, rel=1e-4)


def test_ring_settling_refuses_a_run_too_short_or_still_moving():
    with pytest.raises(fit.FitError):
        fit.ring_settling(ring_edges(10e-9, 60e-9), 2e-9)
    with pytest.raises(fit.FitError):
        fit.ring_settling(ring_edges(10e-9, 300e-9, creep=1e6), 2e-9)
    with pytest.raises(fit.FitError):
        fit.ring_settling(ring_edges(10e-9, 600e-9)[::-1], 2e-9)


def creeping_edges(creep, tau, stop, start=2e-9, frequency=1e9):
    """Rising edges of a ring with a 3 ns start, then a slow creep of creep with tau."""
    edges, time = [], start
    while time < stop:
        edges.append(time)
        age = time - start
        time += 1 / (frequency * (1 - np.exp(-age / 3e-9 - 2)) * (1 - creep * np.exp(-age / tau)))
    return np.array(edges)


@pytest.mark.parametrize("creep, tau", [(0.005, 300e-9), (0.0075, 250e-9), (-0.004, 400e-9)])
def test_ring_creep_reads_the_slow_part_of_the_start(creep, tau):
    found, found_tau, final = fit.ring_creep(creeping_edges(creep, tau, 600e-9), 2e-9)
    assert found == pytest.approx(creep, rel=0.03)
    assert found_tau == pytest.approx(tau, rel=0.05)
    assert final == pytest.approx(1e9, rel=1e-4)


def test_ring_creep_refuses_a_short_run_or_garbled_edges():
    with pytest.raises(fit.FitError):
        fit.ring_creep(creeping_edges(0.005, 300e-9, 60e-9), 2e-9)
    with pytest.raises(fit.FitError):
        fit.ring_creep(creeping_edges(0.005, 300e-9, 600e-9)[::-1], 2e-9)
    with pytest.raises(fit.FitError):
        fit.ring_creep(np.array([]), 2e-9)


def test_ring_settling_divides_out_the_creep():
    edges = creeping_edges(0.008, 300e-9, 600e-9)
    plain, _ = fit.ring_settling(edges, 2e-9)
    apart, final = fit.ring_settling(edges, 2e-9, 0.008, 300e-9)
    # Read against the last cycles, which still lack 0.8% / e^2, the creep leaves the 0.5% band after
    # 81 ns; the start alone is within 0.5% in about 10 ns.
    assert plain == pytest.approx(300e-9 * np.log(0.008 / (0.005 + 0.008 * np.exp(-2))), abs=5e-9)
    assert apart < 15e-9
    assert final == pytest.approx(1e9, rel=1e-4)
