import copy
import json
from pathlib import Path

import numpy as np
import pytest

from picklock.model import events

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9


@pytest.fixture
def params():
    return json.loads((CASES / "params_example.json").read_text())


def run(model, cycles, start=0):
    transitions = []
    for step in range(start, start + cycles):
        end = (step + 1) * PERIOD
        transitions += model.advance(end, [end - PERIOD / 2])
    return transitions


def test_locked_error_settles_to_the_pump_offset(params):
    for offset in (30e-12, -45e-12):
        params["pump"]["offset_s"] = offset
        errors = events.phase_step_response(params, 2, 15, 10, None, 1e-9, 200)
        assert errors[0] == pytest.approx(1e-9, abs=5e-12)
        assert np.all(np.abs(errors[-10:] - offset) < 0.5e-12)


def test_divider_lagging_speeds_the_vco_up(params):
    lagging = events.phase_step_response(params, 2, 15, 10, None, 1e-9, 3)
    leading = events.phase_step_response(params, 2, 15, 10, None, -1e-9, 3)
    assert lagging[1] < lagging[0]
    assert leading[1] > leading[0]


def test_free_running_divider_counts_at_f_over_n(params):
    model = events.EventModel(params, 0)
    model.set_controls(1, 1, 0, 9, 0, 0, 1, 2)
    transitions = run(model, 400)
    rises = [time for time, level in transitions if level == 1 and time > 4e-6]
    frequency = params["vco"]["f_tap_hz"][9][2]
    assert (len(rises) - 1) / (rises[-1] - rises[0]) == pytest.approx(frequency / 16, rel=1e-3)

    falls = [time for time, level in transitions if level == 0 and time > rises[0]]
    assert (falls[0] - rises[0]) * frequency / 16 == pytest.approx(params["divider"]["duty"][0], rel=1e-3)


def test_ring_is_silent_until_en_vco_and_then_settles(params):
    model = events.EventModel(params, 2)
    model.set_controls(1, 0, 0, 15, 2, 0, 1, 1)
    assert run(model, 20) == []
    model.set_controls(1, 1, 0, 15, 2, 0, 1, 1)
    run(model, 1, start=20)
    assert model.frequency_hz() < 0.5 * params["vco"]["f_tap_hz"][15][1]
    settle = params["vco"]["settle_s"]
    run(model, int(settle / PERIOD) + 1, start=21)
    assert model.frequency_hz() == pytest.approx(params["vco"]["f_tap_hz"][15][1], rel=0.005)


def test_cal_force_pulls_vint_to_its_tap_with_the_fitted_tau(params):
    model = events.EventModel(params, 2)
    model.set_controls(1, 0, 0, 15, 2, 0, 1, 0)
    tau = params["taps"]["settle_tau_s"]
    model.advance(tau, [])
    start, tap = params["vcm_v"], params["taps_v"][0]
    assert model.vint - tap == pytest.approx((start - tap) * np.exp(-1), rel=1e-6)


def test_model_runs_on_without_reference(params):
    model = events.EventModel(params, 2)
    model.set_controls(1, 1, 1, 15, 2, 10, 0, 1)
    transitions = []
    for step in range(50):
        transitions += model.advance((step + 1) * PERIOD, [])
    assert len(transitions) > 50
    assert model.vint < params["vcm_v"]


def test_rejects_edges_outside_the_step_and_bad_controls(params):
    model = events.EventModel(params, 2)
    with pytest.raises(ValueError):
        model.advance(PERIOD, [2 * PERIOD])
    with pytest.raises(ValueError):
        model.set_controls(1, 1, 1, 64, 2, 0, 0, 1)
    broken = copy.deepcopy(params)
    del broken["pump"]["ci_f"]
    with pytest.raises(ValueError):
        events.EventModel(broken, 2)


def test_start_share_takes_the_fast_start_and_the_creep(params):
    params["vco"]["settle_s"] = 1e-9
    params["vco"]["creep"][7], params["vco"]["creep_tau_s"][7] = 0.005, 300e-9
    assert events.start_share(params, 7, 300e-9) == pytest.approx(1 - 0.005 / np.e, rel=1e-9)
    assert events.start_share(params, 7, 600e-9) == pytest.approx(1 - 0.005 / np.e ** 2, rel=1e-9)
    assert events.start_share(params, 7, np.inf) == 1.0
    params["vco"]["creep"][7] = -0.005
    assert events.start_share(params, 7, 300e-9) == pytest.approx(1 + 0.005 / np.e, rel=1e-9)


@pytest.mark.parametrize("creep, sign", [(0.004, -1), (-0.004, 1)])
def test_a_young_ring_creeping_moves_the_divider(params, creep, sign):
    params["vco"]["settle_s"] = 20e-9
    params["vco"]["creep"] = [creep] * 64
    params["vco"]["creep_tau_s"] = [300e-9] * 64
    vint = events.on_frequency_vint(params, 2, 15)
    settled = events.phase_step_response(params, 2, 15, 10, vint, 1e-9, 60)
    # The young ring starts on frequency too, so only its creep after the step tells the two apart.
    c2, c1, _ = np.polyfit(params["taps_v"], params["vco"]["f_tap_hz"][15], 2)
    share = events.start_share(params, 15, 100e-9)
    start = vint + (1 / share - 1) * 1e9 / (2 * c2 * vint + c1)
    young = events.phase_step_response(params, 2, 15, 10, start, 1e-9, 60, ring_age_s=100e-9)
    assert young[0] == pytest.approx(settled[0], abs=0.1e-12)
    # A ring that speeds up as it creeps brings the divider edge earlier, one that slows down later.
    assert np.min(sign * (young[5:40] - settled[5:40])) > 5e-12
    aged = events.phase_step_response(params, 2, 15, 10, vint, 1e-9, 60, ring_age_s=20e-6)
    assert np.max(np.abs(aged - settled)) < 0.1e-12



# TIME FUNCTIONS
def test_terms_integrate_a_ramp_and_a_decay_in_closed_form():
    ramp = events.Terms.ramp(2.0, 3.0)
    assert ramp.value(4.0) == 14.0
    assert ramp.integral(4.0) == pytest.approx(2.0 * 4.0 + 1.5 * 16.0, rel=1e-15)
    decay = events.Terms.relaxing(1.0, 0.0, 1e-9) * events.Terms.constant(5.0)
    for s in (1e-14, 1e-9, 5e-9):
        assert decay.value(s) == pytest.approx(5.0 * np.exp(-s / 1e-9), rel=1e-14)
        assert decay.integral(s) == pytest.approx(5e-9 * -np.expm1(-s / 1e-9), rel=1e-12)


@pytest.mark.parametrize("count", [0, 1, 7, 8, 9, 36, 129, 300])
def test_array_sum_adds_in_the_order_of_numpy(count):
    generator = np.random.default_rng(count)
    for _ in range(200):
        values = generator.standard_normal(count) * 10.0 ** generator.integers(-12, 12, count)
        assert events._array_sum(values.tolist()) == float(np.sum(values))
    # plain addition loses the 1.0, which a compensated sum() would keep
    assert events._array_sum([1e16, 1.0, -1e16]) == 0.0


# FRACTIONAL DIVIDER
def test_quantization_term_of_a_known_sequence():
    term = events.quantization_term([18, 19, 18, 17], 18.25, PERIOD)
    vco_period = PERIOD / 18.25
    assert term == pytest.approx(np.array([-0.25, 0.5, 0.25, -1.0]) * vco_period, rel=1e-12)


def test_a_longer_modulus_delays_the_divider_edge():
    assert events.quantization_term([19], 18, PERIOD)[0] == pytest.approx(PERIOD / 18, rel=1e-12)
    assert events.quantization_term([17], 18, PERIOD)[0] == pytest.approx(-PERIOD / 18, rel=1e-12)


def test_a_sequence_at_its_mean_ratio_comes_back_to_zero():
    term = events.quantization_term([18, 19] * 3, 18.5, PERIOD)
    assert term == pytest.approx([-PERIOD / 37, 0, -PERIOD / 37, 0, -PERIOD / 37, 0], abs=1e-24)


@pytest.mark.parametrize("moduli, ratio, period", [([], 18.3, PERIOD), ([18, "x"], 18.3, PERIOD),
                                                   ([18, None], 18.3, PERIOD), ([18, 18.5], 18.3, PERIOD),
                                                   ([18, float("nan")], 18.3, PERIOD), ([18, 32], 18.3, PERIOD),
                                                   ([11, 18], 18.3, PERIOD), ([[18, 19]], 18.3, PERIOD),
                                                   ([18, 19], float("nan"), PERIOD), ([18, 19], 0.0, PERIOD),
                                                   ([18, 19], 18.3, 0.0), ([18, 19], 18.3, -PERIOD)])
def test_quantization_term_refuses_a_garbled_input(moduli, ratio, period):
    with pytest.raises(ValueError):
        events.quantization_term(moduli, ratio, period)


# Moduli 18 and 20 differ only in p1 and p2, so a swapped weight moves both.
@pytest.mark.parametrize("modulus, cycles", [(12, 4), (13, 5), (15, 7), (16, 4), (18, 6), (20, 8),
                                             (23, 11), (24, 4), (31, 11)])
def test_fractional_high_time_follows_the_last_active_cell(modulus, cycles):
    assert events.fractional_high_cycles(modulus) == cycles
    assert events.fractional_high_cycles(np.int64(modulus)) == cycles


def test_fractional_fall_leaves_the_modulus_8_cycles_at_least():
    gaps = {modulus: modulus - events.fractional_high_cycles(modulus) for modulus in events.MODULI}
    assert min(gaps.values()) == 8
    assert [gaps[modulus] for modulus in (12, 15, 16, 23, 24, 31)] == [8, 8, 12, 12, 20, 20]


@pytest.mark.parametrize("modulus", [11, 32, 0, -20, 18.0, 18.5, True, "18", None])
def test_fractional_high_time_refuses_a_modulus_outside_the_divider(modulus):
    with pytest.raises(ValueError):
        events.fractional_high_cycles(modulus)


def fractional_run(model, moduli, cycles):
    """Steps the model a reference period at a time, setting the next modulus after every fall."""
    sequence = iter(moduli)
    model.set_modulus(next(sequence))
    transitions = []
    for step in range(cycles):
        end = (step + 1) * PERIOD
        edges = [end - PERIOD / 2]
        while True:
            part = model.advance(end, edges, pause_after_fall=True)
            edges = []
            transitions += part
            if not part or part[-1][1] == 1 or model.now >= end:
                break
            model.set_modulus(next(sequence))
    return transitions


def test_the_modulus_set_after_a_fall_sets_the_next_period(params):
    model = events.EventModel(params, 2)
    model.set_controls(1, 1, 0, 9, 2, 0, 1, 2)
    moduli = [17, 19, 12, 31] * 200
    transitions = fractional_run(model, moduli, 400)
    frequency = params["vco"]["f_tap_hz"][9][2]
    late = [(time, length) for time, length in model.periods if time > 4e-6]
    for (time, length), (following, _) in zip(late, late[1:]):
        assert (following - time) * frequency == pytest.approx(length, rel=2e-4)
    first = model.periods.index(late[0])
    assert [length for _, length in late[:8]] == moduli[first:first + 8]

    rises = [time for time, level in transitions if level == 1]
    falls = [time for time, level in transitions if level == 0]
    assert len(rises) == len(model.periods) and rises == [time for time, _ in model.periods]
    high = [fall - rise for rise, fall in zip(rises, falls) if rise > 4e-6]
    lengths = [length for _, length in late][:len(high)]
    expected = [{17: 5, 19: 7, 12: 4, 31: 11}[length] for length in lengths]
    assert np.array(high) * frequency == pytest.approx(np.array(expected), rel=2e-4)


def test_pausing_leaves_the_integer_divider_unchanged(params):
    plain = events.EventModel(params, 1)
    paused = events.EventModel(params, 1)
    for model in (plain, paused):
        model.set_controls(1, 1, 1, 15, 1, 10, 0, 1)
    expected = run(plain, 300)
    transitions = []
    for step in range(300):
        end = (step + 1) * PERIOD
        edges = [end - PERIOD / 2]
        while paused.now < end:
            transitions += paused.advance(end, edges, pause_after_fall=True)
            edges = []
    assert transitions == expected
    assert paused.phase_errors == plain.phase_errors
    assert {length for _, length in paused.periods} == {18}


@pytest.mark.parametrize("modulus", [11, 32, 18.5, True, "18"])
def test_set_modulus_refuses_a_value_outside_the_divider(params, modulus):
    model = events.EventModel(params, 2)
    with pytest.raises((ValueError, TypeError)):
        model.set_modulus(modulus)


def test_the_pfd_is_held_reset_while_en_pump_is_low(params):
    model = events.EventModel(params, 2)
    model.set_controls(1, 1, 0, 15, 2, 0, 0, 1)
    run(model, 30)
    # The ring and the divider run and the reference arrives, but neither flip-flop is set.
    assert model.periods and model.phase_errors == []
    assert not model.up and not model.dn
    model.set_controls(1, 1, 1, 15, 2, 0, 0, 1)
    run(model, 5, start=30)
    assert len(model.phase_errors) >= 4


def test_a_flip_flop_left_set_is_cleared_when_en_pump_falls(params):
    model = events.EventModel(params, 2)
    model.set_controls(1, 1, 1, 15, 2, 0, 0, 1)
    run(model, 10)
    model.up, model.reset_end = True, None
    model.set_controls(1, 1, 0, 15, 2, 0, 0, 1)
    assert not model.up and not model.dn and model.reset_end is None
