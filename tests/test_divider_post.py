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
STEP = PERIOD / 50


def write_record(path, periods, duty=45.0, vdd=1.8):
    """periods: [(nsel code, VCO periods in that fdiv period)], with nsel moving halfway
    through the period before the first one of a new code."""
    counts = np.array([count for _, count in periods])
    rises = 3.3 * PERIOD + PERIOD * np.concatenate(([0], np.cumsum(counts)))
    time = np.arange(0, rises[-1] + 3 * PERIOD, STEP)

    vco = np.where(np.mod(time / PERIOD + 0.5, 1) < 0.5, vdd, 0.0)
    fdiv = np.zeros_like(time)
    for start, count in zip(rises, counts):
        fdiv[(time >= start) & (time < start + duty / 100 * count * PERIOD)] = vdd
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


def test_a_correct_chain_counts_every_settled_period(tmp_path):
    path = write_record(tmp_path / "divider_fast.txt", clean_schedule())
    figures = divider_post.run_figures(path, 1.8)
    # 16 periods less the first two and two around each change of nsel
    assert figures["periods"] == 16 - 2 - 4
    assert figures["miscounts"] == 0
    assert figures["duty_min"] == pytest.approx(45.0, abs=0.3)
    assert figures["f_mhz"] == pytest.approx(1000, rel=1e-3)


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


def test_worst_duty_in_either_order(tmp_path):
    low = divider_post.run_figures(write_record(tmp_path / "a.txt", clean_schedule(), duty=38.0), 1.8)
    high = divider_post.run_figures(write_record(tmp_path / "b.txt", clean_schedule(), duty=61.0), 1.8)
    for first, second in ((low, high), (high, low)):
        runs = [first, second]
        assert min(r["duty_min"] for r in runs) == pytest.approx(38.0, abs=0.3)
        assert max(r["duty_max"] for r in runs) == pytest.approx(61.0, abs=0.3)


def test_both_runs_are_summed(tmp_path):
    schedule = clean_schedule()
    schedule[4] = (0, 15)
    write_record(tmp_path / "divider_fast.txt", clean_schedule(), duty=47.0)
    write_record(tmp_path / "divider_slow.txt", schedule, duty=52.0)
    figures = divider_post.figures(tmp_path, 1.8)
    assert figures["miscounts"] == 1
    assert figures["duty_min_pct"] == pytest.approx(47.0, abs=0.3)
    assert figures["duty_max_pct"] == pytest.approx(52.0, abs=0.3)


def test_too_few_periods_at_one_ratio_fails(tmp_path):
    schedule = [(0, 16)] * 6 + [(1, 18)] * 5 + [(2, 20)] * 3
    with pytest.raises(measure.MeasureError):
        divider_post.run_figures(write_record(tmp_path / "d.txt", schedule), 1.8)


def test_a_missing_run_fails(tmp_path):
    write_record(tmp_path / "divider_fast.txt", clean_schedule())
    with pytest.raises(measure.MeasureError):
        divider_post.figures(tmp_path, 1.8)


def test_a_garbled_record_fails():
    with pytest.raises(measure.MeasureError):
        divider_post.run_figures(CASES / "wrdata_garbled.txt", 1.8)


def test_main_fails_without_runs(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "picklock.divider_post"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "miscounts" not in result.stdout
