import numpy as np
import pytest

from picklock import loop_bench
from picklock.transistor_loop import LoopError


def test_model_error_is_the_largest_difference_over_the_step():
    model = [1.5e-9, 0.9e-9, 0.2e-9]
    transistors = [1.5e-9, 0.6e-9, 0.25e-9, 0.1e-9]
    assert loop_bench.model_error_pct(model, transistors, 1.5e-9) == pytest.approx(20.0)
    assert loop_bench.model_error_pct(transistors, model, -1.5e-9) == pytest.approx(20.0)


def test_model_error_needs_common_cycles():
    with pytest.raises(LoopError):
        loop_bench.model_error_pct([1e-9], [1e-9, 0.5e-9], 1e-9)


def test_integral_gain_is_the_local_slope_of_the_band():
    taps = [0.5, 0.9, 1.3]
    # f = 900 MHz + 100 MHz/V * (v - 0.9) + 50 MHz/V^2 * (v - 0.9)^2
    rows = [[900e6 + 100e6 * (v - 0.9) + 50e6 * (v - 0.9) ** 2 for v in taps]]
    params = {"taps_v": taps, "vco": {"f_tap_hz": rows}}
    assert loop_bench.integral_gain(params, 0, 0.9) == pytest.approx(100e6)
    assert loop_bench.integral_gain(params, 0, 1.1) == pytest.approx(120e6)


def test_model_start_carries_the_frequency_offset_on_vint():
    taps = [0.5, 0.9, 1.3]
    rows = [[1e9 + 100e6 * (v - 0.9) for v in taps]]
    params = {"taps_v": taps, "vco": {"f_tap_hz": rows}}
    assert loop_bench.model_start_vint(params, 0, 0.9, -0.004) == pytest.approx(0.86)
    assert loop_bench.model_start_vint(params, 0, 0.9, 0.002) == pytest.approx(0.92)
    assert loop_bench.model_start_vint(params, 0, 0.9, 0.0) == pytest.approx(0.9)


def test_an_unknown_mode_is_refused():
    assert loop_bench.main(["loop_bench", "nokit"]) == 2
    assert loop_bench.main(["loop_bench"]) == 2
