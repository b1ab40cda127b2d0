import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from picklock import divider_post, measure

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
PERIOD = 1e-9
STEP = 5e-12
RISE, FALL = 50e-12, 20e-12              # 20 to 80% edges of 30 and 12 ps
SPEEDUP = 0.95


def clock_wave(time, first, count, vdd, high=0.5):
    """Trapezoid clock whose ramps start and end on the time grid, high for `high` of a period at vdd/2."""
    points = [(0.0, 0.0)]
    for index in range(count):
        rise = first + index * PERIOD
        fall = rise + RISE / 2 + high * PERIOD - FALL / 2
        points += [(rise, 0.0), (rise + RISE, vdd), (fall, vdd), (fall + FALL, 0.0)]
    times, values = zip(*points)
    return np.interp(time, times, values)


def write_record(path, periods, duty=45.0, vdd=1.8):
    """periods: [(nsel code, VCO periods in that fdiv period)], with nsel moving halfway
    through the period before the first one of a new code; duty is in % and may be given
    for each period."""
    counts = np.array([count for _, count in periods])
    duties = np.broadcast_to(duty, counts.shape)
    rises = 3.3 * PERIOD + PERIOD * np.concatenate(([0], np.cumsum(counts)))
    time = np.arange(0, round((rises[-1] + 3 * PERIOD) / STEP)) * STEP

    vco = clock_wave(time, 0.5 * PERIOD - RISE / 2, int(time[-1] / PERIOD), vdd)
    fdiv = np.zeros_like(time)
    for start, count, high in zip(rises, counts, duties):
        fdiv[(time >= start) & (time < start + high / 100 * count * PERIOD)] = vdd
    fdiv[time >= rises[-1]] = vdd

    code_at = np.zeros_like(time)
    for index in range(1, len(periods)):
        if periods[index][0] != periods[index - 1][0]:
            change = rises[index - 1] + 0.5 * counts[index - 1] * PERIOD
            code_at[time >= change] = periods[index][0]
    code_at[time < rises[1]] = periods[0][0]
    nsel0 = np.where(code_at.astype(int) & 1, vdd, 0.0)
    nsel1 = np.where(code_at.astype(int) & 2, vdd, 0.0)
    header = "time v(vco) v(fdiv) v(nsel0) v(nsel1)"
    np.savetxt(path, np.column_stack([time, vco, fdiv, nsel0, nsel1]), header=header, comments="")
    return path


def clean_schedule(extra=()):
    schedule = [(0, 16)] * 6 + [(1, 18)] * 5 + [(2, 20)] * 5
    return schedule + list(extra)


def ring(rise=24e-12, fall=8e-12, period=PERIOD / SPEEDUP, duty=0.54):
    return {"period": period, "duty": duty, "rise": rise, "fall": fall}


def records(folder, fast=(), slow=(), fast_duty=45.0, slow_duty=45.0):
    return {"fast": write_record(folder / "drive_fast.txt", clean_schedule(fast), fast_duty),
            "slow": write_record(folder / "drive_slow.txt", clean_schedule(slow), slow_duty)}


# COUNTS AND DUTY OF ONE RUN
def test_a_correct_chain_counts_every_settled_period(tmp_path):
    path = write_record(tmp_path / "drive_fast.txt", clean_schedule())
    figures = divider_post.run_figures(path, 1.8)
    # 16 periods less the first two and two around each change of nsel
    assert figures["periods"] == 16 - 2 - 4
    assert figures["miscounts"] == 0
    assert figures["duty_min"] == pytest.approx(45.0, abs=0.3)
    assert figures["duty_max"] == pytest.approx(45.0, abs=0.3)


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_duty_of_a_run_in_either_order(tmp_path, low_first):
    duties = np.full(16, 50.0)
    duties[[4, 14] if low_first else [14, 4]] = (41.0, 58.0)
    figures = divider_post.run_figures(write_record(tmp_path / "d.txt", clean_schedule(), duties), 1.8)
    assert figures["duty_min"] == pytest.approx(41.0, abs=0.3)
    assert figures["duty_max"] == pytest.approx(58.0, abs=0.3)


@pytest.mark.parametrize("bad", [3, 9, 13])
def test_a_period_of_the_wrong_length_is_a_miscount(tmp_path, bad):
    schedule = clean_schedule()
    code, count = schedule[bad]
    schedule[bad] = (code, count + 2)
    figures = divider_post.run_figures(write_record(tmp_path / "d.txt", schedule), 1.8)
    assert figures["miscounts"] == 1


def test_swapped_ratios_are_all_miscounts(tmp_path):
    schedule = [(0, 16)] * 6 + [(1, 20)] * 5 + [(2, 18)] * 5
    figures = divider_post.run_figures(write_record(tmp_path / "d.txt", schedule), 1.8)
    assert figures["miscounts"] == 3 + 4


def test_too_few_periods_at_one_ratio_fails(tmp_path):
    schedule = [(0, 16)] * 6 + [(1, 18)] * 5 + [(2, 20)] * 3
    with pytest.raises(measure.MeasureError):
        divider_post.run_figures(write_record(tmp_path / "d.txt", schedule), 1.8)


def test_a_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        divider_post.run_figures(CASES / "wrdata_garbled.txt", 1.8)


# BENCH FIGURES
def test_figures_known_answer(tmp_path):
    shapes = {"fast": ring(), "slow": ring(duty=0.52)}
    rows = divider_post.figures(records(tmp_path), shapes, 1.8, SPEEDUP)
    assert rows["miscounts"] == 0
    assert rows["counted_periods"] == 2 * 10
    assert rows["duty_min_pct"] == pytest.approx(45.0, abs=0.3)
    assert rows["f_fastest_mhz"] == pytest.approx(950.0, rel=1e-9)
    assert rows["tap_duty_fastest_pct"] == pytest.approx(54.0)
    assert rows["tap_duty_slowest_pct"] == pytest.approx(52.0)
    # rise 30 against 24 ps and fall 12 against 8 ps; a swapped pair reads 12/24 and fails
    assert rows["drive_edge_ratio_min"] == pytest.approx(1.25, abs=0.01)


def test_miscounts_of_both_settings_are_summed(tmp_path):
    shapes = {"fast": ring(), "slow": ring()}
    rows = divider_post.figures(records(tmp_path, fast=[(2, 21)], slow=[(2, 19), (2, 20), (2, 22)]),
                                shapes, 1.8, SPEEDUP)
    assert rows["miscounts"] == 1 + 2


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_duty_in_either_order(tmp_path, low_first):
    duties = (38.0, 61.0) if low_first else (61.0, 38.0)
    shapes = {"fast": ring(), "slow": ring()}
    rows = divider_post.figures(records(tmp_path, fast_duty=duties[0], slow_duty=duties[1]), shapes, 1.8, SPEEDUP)
    assert rows["duty_min_pct"] == pytest.approx(38.0, abs=0.3)
    assert rows["duty_max_pct"] == pytest.approx(61.0, abs=0.3)


@pytest.mark.parametrize("slower_ring", ["fast", "slow"])
def test_worst_edge_ratio_in_either_order(tmp_path, slower_ring):
    shapes = {"fast": ring(), "slow": ring()}
    shapes[slower_ring] = ring(rise=27e-12)
    rows = divider_post.figures(records(tmp_path), shapes, 1.8, SPEEDUP)
    assert rows["drive_edge_ratio_min"] == pytest.approx(30 / 27, abs=0.01)


@pytest.mark.parametrize("setting", ["fast", "slow"])
@pytest.mark.parametrize("edge", [{"rise": 33e-12}, {"fall": 13e-12}])
def test_an_edge_faster_than_the_ring_fails(tmp_path, setting, edge):
    shapes = {"fast": ring(), "slow": ring()}
    shapes[setting] = ring(**edge)
    with pytest.raises(measure.MeasureError, match="faster than the ring"):
        divider_post.figures(records(tmp_path), shapes, 1.8, SPEEDUP)


def test_a_drive_off_its_period_fails(tmp_path):
    shapes = {"fast": ring(), "slow": ring(period=PERIOD / 0.9)}
    with pytest.raises(measure.MeasureError, match="inverter's clock"):
        divider_post.figures(records(tmp_path), shapes, 1.8, SPEEDUP)


def test_a_missing_run_fails(tmp_path):
    runs = records(tmp_path)
    runs["slow"].unlink()
    with pytest.raises(measure.MeasureError):
        divider_post.figures(runs, {"fast": ring(), "slow": ring()}, 1.8, SPEEDUP)


def test_bench_fails_without_its_environment(tmp_path):
    env = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "picklock.divider_bench"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "miscounts" not in result.stdout
