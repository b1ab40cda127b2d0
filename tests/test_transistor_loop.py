import os
import re
import stat
from pathlib import Path

import numpy as np
import pytest

from picklock import transistor_loop as tl

CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize("line", ["Error: -156003 out of range for cosh", "doAnalyses: TRAN:  Timestep too small",
                                  "simulation interrupted"])
def test_an_error_line_fails(line):
    with pytest.raises(tl.LoopError):
        tl.check_output(f"Circuit: picklock\n{line}\nNo. of Data Rows : 10\n", "deck")


def test_a_clean_log_passes():
    tl.check_output("Note: Starting dynamic gmin stepping\nNo. of Data Rows : 10\n", "deck")


def fake_ngspice(folder, stdout, stderr, code):
    script = folder / "ngspice"
    script.write_text(f"#!/bin/sh\necho '{stdout}'\necho '{stderr}' >&2\nexit {code}\n")
    script.chmod(script.stat().st_mode | stat.S_IEXEC)


@pytest.mark.parametrize("stdout, stderr, code", [
    ("f = 1", "Error: 829.745 out of range for cosh", 0),
    ("Error: no such vector vco", "", 0),
    ("f = 1", "", 1),
])
def test_run_ngspice_fails_on_either_stream_or_the_exit_code(tmp_path, monkeypatch, stdout, stderr, code):
    fake_ngspice(tmp_path, stdout, stderr, code)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(tl.LoopError):
        tl.run_ngspice("deck\n.end\n", "probe", tmp_path)
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"


def test_run_ngspice_passes_a_clean_run(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, "f = 1", "", 0)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    output, _ = tl.run_ngspice("deck\n.end\n", "probe", tmp_path)
    assert "f = 1" in output


def test_state_is_the_last_point_of_the_raw_file():
    state = tl.read_state(CASES / "state_small.raw")
    assert state["xpll.vint"] == pytest.approx(0.91)
    assert state["xpll.ph2"] == pytest.approx(1.8)
    assert "vsense#branch" not in state


def test_a_garbled_raw_file_fails(tmp_path):
    text = (CASES / "state_small.raw").read_text().replace("Values:", "Numbers:")
    (tmp_path / "state.raw").write_text(text)
    with pytest.raises(tl.LoopError):
        tl.read_state(tmp_path / "state.raw")
    with pytest.raises(tl.LoopError):
        tl.read_state(tmp_path / "missing.raw")


def test_initial_conditions_skip_device_nodes_and_take_overrides():
    state = tl.read_state(CASES / "state_small.raw")
    text = tl.initial_conditions(state, {"xpll.vint": 0.8})
    assert "v(xpll.vint)=0.8" in text and "v(xpll.ph2)=1.8" in text
    assert "a_27_47#" in text and "#branch" not in text
    with pytest.raises(tl.LoopError):
        tl.initial_conditions({})


@pytest.mark.parametrize("error", [1.5e-9, -1.5e-9])
def test_step_follows_the_divider_then_jumps_by_the_error(error):
    divider = np.array([10.2e-9, 30.4e-9, 50.5e-9, 70.5e-9, 90.5e-9, 110.5e-9, 130.5e-9])
    before, step = tl.step_edges(divider, 100e-9, error)
    assert before == pytest.approx(divider[:5])
    assert step == pytest.approx(110.5e-9 - error)


def test_step_needs_a_divider_edge_after_the_wait_and_a_steady_divider():
    with pytest.raises(tl.LoopError):
        tl.step_edges(np.array([81e-9]), 100e-9, 1.5e-9)
    with pytest.raises(tl.LoopError):
        tl.step_edges(np.array([10e-9, 15e-9, 35e-9, 105e-9]), 100e-9, 1.5e-9)


def test_reference_wave_centres_its_rising_edges_on_the_times():
    edges = [10e-9, 30.3e-9, 50.3e-9]
    text = tl.reference_wave(edges, 1.8)
    values = [float(word) for word in text[len("pwl("):-1].split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    assert np.all(np.diff(times) > 0)
    time_axis = np.arange(0, 70e-9, 1e-12)
    wave = np.interp(time_axis, times, levels)
    from picklock import measure
    assert measure.rising_edges(time_axis, wave, 0.9) == pytest.approx(edges, abs=2e-12)
    falling = measure.rising_edges(time_axis, 1.8 - wave, 0.9)
    assert falling == pytest.approx(np.array(edges) + 10e-9, abs=2e-12)


def test_pfd_state_names_the_outputs_left_high():
    assert tl.pfd_state({"xpll.up": 0.0, "xpll.dn": 0.01}, 1.8) == []
    assert tl.pfd_state({"xpll.up": 0.0, "xpll.dn": 1.79}, 1.8) == ["dn"]
    assert tl.pfd_state({"xpll.up": 1.8, "xpll.dn": 0.0}, 1.8) == ["up"]
    with pytest.raises(tl.LoopError):
        tl.pfd_state({"xpll.up": 0.0}, 1.8)


def test_the_bias_deck_clears_a_down_flip_flop_with_one_reference_edge():
    plain = tl.bias_deck("header.spice", 1.8, 13, 0)
    cleared = tl.bias_deck("header.spice", 1.8, 13, 0, clear_down=True)
    assert "vref ref_s 0 0\n" in plain
    wave = cleared.split("vref ref_s 0 ")[1].split("\n")[0]
    assert wave.startswith("pwl(") and len(wave[4:-1].split()) == 6


def test_the_open_passes_start_from_a_state_with_the_pumps_never_enabled():
    enabled = tl.bias_deck("header.spice", 1.8, 13, 0)
    never = tl.bias_deck("header.spice", 1.8, 13, 0, pumps=False)
    assert "ven_pump en_pump_s 0 pwl(" in enabled and "write state.raw" in enabled
    assert "ven_pump en_pump_s 0 0\n" in never and "write state_off.raw" in never


def test_the_decks_set_the_divide_ratio():
    assert tl.target_hz(0) == pytest.approx(0.8e9)
    assert tl.target_hz(1) == pytest.approx(0.9e9)
    assert tl.target_hz(2) == pytest.approx(1.0e9)
    with pytest.raises(tl.LoopError):
        tl.target_hz(3)
    # nsel 1 sets nsel0 high and nsel1 low
    for deck in (tl.bias_deck("header.spice", 1.8, 13, 0, nsel=1),
                 tl.loop_deck("header.spice", 1.8, 13, 0, "", "0", "0", 1e-6, "loop.txt", nsel=1)):
        assert re.search(r"^vnsel0\S* \S+ 0 1\.8", deck, re.M)
        assert re.search(r"^vnsel1\S* \S+ 0 0\.0$", deck, re.M)
