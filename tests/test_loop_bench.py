import json

import numpy as np
import pytest

from picklock import loop_bench
from picklock.measure import MeasureError
from picklock.netlist import netlist_digest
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


def _linear_band(creep=0.0):
    taps = [0.5, 0.9, 1.3]
    rows = [[1e9 + 100e6 * (v - 0.9) for v in taps]]
    return {"taps_v": taps, "vco": {"f_tap_hz": rows, "settle_s": 1e-9, "creep": [creep], "creep_tau_s": [300e-9]}}


def test_model_start_carries_the_frequency_offset_on_vint():
    params = _linear_band()
    assert loop_bench.model_start_vint(params, 0, 0.9, -0.004, 1e9) == pytest.approx(0.86)
    assert loop_bench.model_start_vint(params, 0, 0.9, 0.002, 1e9) == pytest.approx(0.92)
    assert loop_bench.model_start_vint(params, 0, 0.9, 0.0, 1e9) == pytest.approx(0.9)
    assert loop_bench.model_start_vint(params, 0, 0.9, -0.004, 0.8e9) == pytest.approx(0.868)


@pytest.mark.parametrize("creep", [0.004, -0.004])
def test_model_start_adds_the_creep_still_to_come(creep):
    # A ring measured 300 ns after en_vco still lacks creep / e of its final frequency.
    params = _linear_band(creep)
    share = 1 - creep / np.e
    expected = 0.9 + ((1 - 0.002) / share - 1) * 1e9 / 100e6
    assert loop_bench.model_start_vint(params, 0, 0.9, -0.002, 1e9, 300e-9) == pytest.approx(expected, rel=1e-9)
    assert loop_bench.model_start_vint(params, 0, 0.9, -0.002, 1e9, np.inf) == pytest.approx(0.88)


@pytest.mark.parametrize("value, nsel", [(None, 2), ("", 2), ("20", 2), ("18", 1), ("16", 0), (" 16 ", 0)])
def test_the_loop_ratio_comes_from_the_environment(monkeypatch, value, nsel):
    if value is None:
        monkeypatch.delenv("PICKLOCK_LOOP_N", raising=False)
    else:
        monkeypatch.setenv("PICKLOCK_LOOP_N", value)
    assert loop_bench.loop_nsel() == nsel


@pytest.mark.parametrize("value", ["17", "32", "twenty", "2.0"])
def test_a_ratio_the_divider_lacks_fails(monkeypatch, value):
    monkeypatch.setenv("PICKLOCK_LOOP_N", value)
    with pytest.raises(LoopError):
        loop_bench.loop_nsel()


def test_an_unknown_mode_is_refused():
    assert loop_bench.main(["loop_bench", "nokit"]) == 2
    assert loop_bench.main(["loop_bench"]) == 2


def _published(tmp_path, monkeypatch, corner, netlist_text):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    params = json.loads((loop_bench.PARAMS / "tt.json").read_text())
    params["corner"] = corner
    params["netlist_sha256"] = netlist_digest(netlist)
    folder = tmp_path / "params"
    folder.mkdir()
    (folder / f"{corner}.json").write_text(json.dumps(params))
    monkeypatch.setattr(loop_bench, "PARAMS", folder)
    return netlist


def test_a_set_fitted_on_this_netlist_is_read(tmp_path, monkeypatch):
    netlist = _published(tmp_path, monkeypatch, "tt", ".subckt a x y\nr1 x y 1k\n.ends\n")
    assert loop_bench.committed_params("tt", netlist)["corner"] == "tt"


def test_comments_and_indent_leave_the_digest_alone(tmp_path, monkeypatch):
    netlist = _published(tmp_path, monkeypatch, "tt", ".subckt a x y\nr1 x y 1k\n.ends\n")
    netlist.write_text("* extracted 22 December\n.subckt a x y\n  r1 x y 1k\n\n.ends\n")
    assert loop_bench.committed_params("tt", netlist)["corner"] == "tt"


def test_a_set_fitted_on_another_netlist_fails(tmp_path, monkeypatch):
    netlist = _published(tmp_path, monkeypatch, "tt", ".subckt a x y\nr1 x y 1k\n.ends\n")
    netlist.write_text(".subckt a x y\nr1 x y 2k\n.ends\n")
    with pytest.raises(LoopError, match="another netlist"):
        loop_bench.committed_params("tt", netlist)


def test_a_set_of_another_corner_fails(tmp_path, monkeypatch):
    netlist = _published(tmp_path, monkeypatch, "ss", ".subckt a x y\nr1 x y 1k\n.ends\n")
    (loop_bench.PARAMS / "ss.json").rename(loop_bench.PARAMS / "ff.json")
    with pytest.raises(LoopError, match="not ff"):
        loop_bench.committed_params("ff", netlist)


def test_a_set_without_a_digest_fails(tmp_path, monkeypatch):
    netlist = _published(tmp_path, monkeypatch, "tt", ".subckt a x y\nr1 x y 1k\n.ends\n")
    params = json.loads((loop_bench.PARAMS / "tt.json").read_text())
    del params["netlist_sha256"]
    (loop_bench.PARAMS / "tt.json").write_text(json.dumps(params))
    with pytest.raises(LoopError, match="another netlist"):
        loop_bench.committed_params("tt", netlist)


# LOOP RUN WINDOW
REFERENCE = 20e-9
RATIO = 20
PERIOD = REFERENCE / RATIO
VDD = 1.8
RISE = 40e-12
STEP_AT = 100e-9


def clock_wave(time_axis, edges):
    corners_t = np.ravel([[up - RISE / 2, up + RISE / 2, up + PERIOD / 2 - RISE / 2, up + PERIOD / 2 + RISE / 2]
                          for up in edges])
    return np.interp(time_axis, corners_t, np.tile([0.0, VDD, VDD, 0.0], edges.size))


def synthetic_run(errors, cycles, tone_from, spur_level=-40.0):
    """A closed run whose clock carries a 50 MHz tone from reference cycle tone_from on."""
    errors = np.asarray(errors, dtype=float)
    total = (cycles + loop_bench.WINDOW_CYCLES + 1) * RATIO
    edges = STEP_AT - 2e-9 + PERIOD * np.arange(total)
    toned = edges >= STEP_AT + tone_from * REFERENCE - PERIOD / 2
    amplitude = 2 * 10 ** (spur_level / 20)
    edges[toned] -= amplitude / (2 * np.pi) * PERIOD * np.sin(2 * np.pi * edges[toned] / REFERENCE + 0.7)
    time_axis = np.arange(0, edges[-1] + PERIOD, 5e-12)
    references = STEP_AT + REFERENCE * np.arange(errors.size)
    return {"time": time_axis, "waves": {"v(clk_out)": clock_wave(time_axis, edges)}, "errors": errors,
            "cycle_times": references, "step": STEP_AT}


def test_the_window_follows_the_model_count():
    cycles = 30
    errors = np.concatenate([np.full(cycles, 40e-12), np.linspace(-10e-12, -4e-12, loop_bench.WINDOW_CYCLES),
                             [90e-12]])
    figures = loop_bench.window_figures(synthetic_run(errors, cycles, cycles), cycles, VDD)
    assert figures["ref_spur_dbc"] == pytest.approx(-40.0, abs=0.5)
    assert figures["tie_pp_ps"] == pytest.approx(2 * 2e-2 / (2 * np.pi) * PERIOD * 1e12, abs=0.5)
    assert figures["window_mean_error_ps"] == pytest.approx(-7.0)
    assert figures["window_drift_ps"] == pytest.approx(6.0)


def test_a_tone_before_the_window_is_not_read():
    cycles = 30
    run = synthetic_run(np.zeros(cycles + loop_bench.WINDOW_CYCLES + 1), cycles, cycles + loop_bench.WINDOW_CYCLES)
    assert loop_bench.window_figures(run, cycles, VDD)["ref_spur_dbc"] < -100
    run = synthetic_run(np.zeros(cycles + loop_bench.WINDOW_CYCLES + 1), cycles, 0)
    assert loop_bench.window_figures(run, cycles, VDD)["ref_spur_dbc"] == pytest.approx(-40.0, abs=0.5)


def test_a_run_short_of_the_window_fails():
    cycles = 30
    run = synthetic_run(np.zeros(cycles + loop_bench.WINDOW_CYCLES - 1), cycles, cycles)
    with pytest.raises(LoopError, match="reference cycles"):
        loop_bench.window_figures(run, cycles, VDD)


def test_a_clock_short_of_the_window_fails():
    cycles = 30
    run = synthetic_run(np.zeros(cycles + loop_bench.WINDOW_CYCLES + 1), cycles, cycles)
    run["waves"]["v(clk_out)"][run["time"] > STEP_AT + (cycles + 15) * REFERENCE] = 0.0
    with pytest.raises(MeasureError):
        loop_bench.window_figures(run, cycles, VDD)


@pytest.mark.parametrize("lag", [0.0, 0.6 * REFERENCE])
def test_the_model_count_keeps_the_pairs_of_the_shorter_run(lag):
    cycles = 30
    errors = np.full(cycles + loop_bench.WINDOW_CYCLES + 1, -50e-12)
    errors[cycles] = lag
    run = {"step": STEP_AT, "errors": errors, "cycle_times": STEP_AT + REFERENCE * np.arange(errors.size)}
    count, stop = loop_bench.model_count_pairs(run, cycles)
    assert stop == pytest.approx(STEP_AT + (cycles + 0.5) * REFERENCE)
    assert count == (cycles + 1 if lag == 0.0 else cycles)


def test_a_run_short_of_the_model_count_fails():
    cycles = 30
    errors = np.zeros(cycles - 2)
    run = {"step": STEP_AT, "errors": errors, "cycle_times": STEP_AT + REFERENCE * np.arange(errors.size)}
    with pytest.raises(LoopError, match="28 of 30"):
        loop_bench.model_count_pairs(run, cycles)


def test_the_loop_preset_survives_its_file(tmp_path):
    loop_bench.save_start(tmp_path / "start.json", 17, 8, 0.736, 2.1e9, 72, 1.8)
    record = loop_bench.load_start(tmp_path / "start.json")
    assert (record["band"], record["iptrim"], record["cycles"]) == (17, 8, 72)
    assert (record["vint_v"], record["gain_hz_per_v"], record["vdd_v"]) == (0.736, 2.1e9, 1.8)
    assert record["initial_error_s"] == loop_bench.INITIAL_ERROR
    (tmp_path / "bad.json").write_text('{"band": 17, "iptrim": 8, "vint_v": "high"}')
    with pytest.raises(LoopError):
        loop_bench.load_start(tmp_path / "bad.json")
    with pytest.raises(LoopError):
        loop_bench.load_start(tmp_path / "missing.json")
