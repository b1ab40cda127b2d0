import os
import pathlib
import subprocess
import sys

import pytest

from picklock import vco_post

CASES = pathlib.Path(__file__).parent / "cases"
ROOT = pathlib.Path(__file__).parent.parent


def geometric_table(step=0.975, span=1.045):
    f_low = [2000 * step**k for k in range(64)]
    return [[k, f, f * span] for k, f in enumerate(f_low)]


def narrow(table, band, pct):
    """Pull band + 1's top end down to overlap band by pct."""
    table[band + 1][2] = table[band][1] / (1 - pct / 100)
    return table


def test_synthetic_run_file():
    runs = vco_post.read_runs(CASES / "vco_freq_synthetic.txt")
    table, rows = vco_post.figures(runs)
    assert len(table) == 64
    assert rows["overlap_min_band"] == 40
    assert rows["overlap_min_pct"] == pytest.approx(0.5, abs=1e-4)
    assert rows["f_low_mhz"] == pytest.approx(2000 * 0.975**63, rel=1e-6)
    assert rows["f_high_mhz"] == pytest.approx(2090, rel=1e-6)
    assert rows["tune_b0_pct"] == pytest.approx(4.5, abs=1e-4)
    assert rows["bank_ratio"] == pytest.approx(0.975**-63, rel=1e-6)
    assert rows["ki_b0_mhz_per_v"] == pytest.approx(90 / 0.8, rel=1e-5)
    assert rows["kp_b0_mhz_per_v"] == pytest.approx(30, rel=1e-5)
    assert rows["kp_b32_mhz_per_v"] == pytest.approx(62, rel=1e-5)
    assert rows["kp_b63_mhz_per_v"] == pytest.approx(93, rel=1e-5)
    assert rows["kp_over_ki_min"] == pytest.approx(30 / (90 / 0.8), rel=1e-5)
    assert rows["vtap_hi_v"] == pytest.approx(1.3)
    assert rows["vcm_v"] == pytest.approx(0.9)
    assert rows["power_b32_mw"] == pytest.approx(3.0)


def test_taps_are_read_from_the_runs(tmp_path):
    text = (CASES / "vco_freq_synthetic.txt").read_text()
    shifted = text.replace(" lo 0.5 ", " lo 0.475 ").replace(" hi 1.3 ", " hi 1.235 ")
    (tmp_path / "vco_freq.txt").write_text(shifted)
    table, rows = vco_post.figures(vco_post.read_runs(tmp_path / "vco_freq.txt"))
    assert rows["vtap_lo_v"] == pytest.approx(0.475)
    assert rows["ki_b0_mhz_per_v"] == pytest.approx(90 / 0.76, rel=1e-5)


def test_taps_that_differ_between_runs_fail(tmp_path):
    text = (CASES / "vco_freq_synthetic.txt").read_text()
    (tmp_path / "vco_freq.txt").write_text(text.replace("17 hi 1.3 ", "17 hi 1.31 "))
    with pytest.raises(vco_post.MeasurementError):
        vco_post.figures(vco_post.read_runs(tmp_path / "vco_freq.txt"))


def test_uniform_overlap():
    pct, band = vco_post.overlap(geometric_table())
    assert pct == pytest.approx(100 * (1 - 1 / (0.975 * 1.045)), abs=1e-9)
    assert pct > 0


def test_gap_reads_negative():
    table = narrow(geometric_table(), 50, -0.8)
    pct, band = vco_post.overlap(table)
    assert band == 50
    assert pct == pytest.approx(-0.8, abs=1e-9)


@pytest.mark.parametrize("first, second, worst", [(0.7, 0.4, 40), (0.4, 0.7, 10)])
def test_minimum_in_either_order(first, second, worst):
    table = narrow(narrow(geometric_table(), 10, first), 40, second)
    pct, band = vco_post.overlap(table)
    assert band == worst
    assert pct == pytest.approx(0.4, abs=1e-9)


def test_gain_sign():
    assert vco_post.gain(1000, 1080, 0.5, 1.3) == pytest.approx(100)
    assert vco_post.gain(1080, 1000, 0.5, 1.3) == pytest.approx(-100)
    assert vco_post.tuning_pct(1000, 1100) == pytest.approx(10)


def test_proportional_gain_of_the_wrong_sign_fails(tmp_path):
    lines = (CASES / "vco_freq_synthetic.txt").read_text().splitlines()
    low = next(i for i, line in enumerate(lines) if line.startswith("16 kplo "))
    high = next(i for i, line in enumerate(lines) if line.startswith("16 kphi "))
    low_fields, high_fields = lines[low].split(), lines[high].split()
    low_fields[4], high_fields[4] = high_fields[4], low_fields[4]
    lines[low], lines[high] = " ".join(low_fields), " ".join(high_fields)
    (tmp_path / "vco_freq.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(vco_post.MeasurementError):
        vco_post.figures(vco_post.read_runs(tmp_path / "vco_freq.txt"))


def test_missing_file(tmp_path):
    with pytest.raises(OSError):
        vco_post.read_runs(tmp_path / "vco_freq.txt")


def test_garbled_file():
    with pytest.raises(vco_post.MeasurementError):
        vco_post.read_runs(CASES / "vco_freq_garbled.txt")


def test_missing_band(tmp_path):
    lines = (CASES / "vco_freq_synthetic.txt").read_text().splitlines()
    kept = [line for line in lines if not line.startswith("17 hi ")]
    (tmp_path / "vco_freq.txt").write_text("\n".join(kept) + "\n")
    runs = vco_post.read_runs(tmp_path / "vco_freq.txt")
    with pytest.raises(vco_post.MeasurementError):
        vco_post.figures(runs)


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "picklock.vco_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_main_prints_and_writes_table(tmp_path):
    (tmp_path / "vco_freq.txt").write_text((CASES / "vco_freq_synthetic.txt").read_text())
    result = run_main(tmp_path)
    assert result.returncode == 0
    assert "overlap_min_pct = 0.5" in result.stdout
    assert "overlap_min_band = 40" in result.stdout
    table = vco_post.read_table(tmp_path / "vco_bands.csv")
    assert table[40][1] == pytest.approx(2000 * 0.975**40, abs=1e-3)


def test_main_fails_without_file(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
