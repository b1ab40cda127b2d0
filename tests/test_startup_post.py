import numpy as np
import pytest

from picklock import measure, startup_post


def write_record(path, start_delay, periods):
    enable_time = 100e-9
    edges = enable_time + start_delay + np.concatenate(([0.0], np.cumsum(periods)))
    time_axis = np.arange(0, edges[-1] + 2e-9, 5e-12)
    phase = np.interp(time_axis, edges, np.arange(edges.size), left=-1, right=edges.size)
    vco = np.where((time_axis >= edges[0]) & (np.mod(phase, 1) < 0.5), 1.8, 0.0)
    enable = np.where(time_axis > enable_time, 1.8, 0.0)
    header = "time v(xpll.vco) v(en_vco)"
    np.savetxt(path, np.column_stack([time_axis, vco, enable]), header=header, comments="")
    return path


def test_known_start_and_settling(tmp_path):
    periods = np.concatenate([np.full(10, 1.2e-9), np.full(40, 1.0e-9)])
    figures = startup_post.startup_figures(write_record(tmp_path / "r.txt", 3e-9, periods), 1.8)
    assert figures["osc_start_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["f_final_mhz"] == pytest.approx(1000, rel=1e-3)
    assert figures["settle_ns"] == pytest.approx(3 + 12 + 5, abs=0.05)


def test_a_slow_tail_is_caught(tmp_path):
    periods = np.concatenate([np.full(20, 1.0e-9), np.full(40, 1.01e-9)])
    figures = startup_post.startup_figures(write_record(tmp_path / "r.txt", 1e-9, periods), 1.8)
    assert figures["settle_ns"] == pytest.approx(1 + 20 + 3 * 1.01, abs=0.02)


def test_a_ring_that_never_starts_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        startup_post.startup_figures(write_record(tmp_path / "r.txt", 3e-9, np.full(3, 1e-9)), 1.8)


def test_a_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        startup_post.startup_figures("tests/cases/wrdata_garbled.txt", 1.8)
