import pytest

from picklock import margin_table

BOUNDS = {"min_mhz": (1.0, None), "max_mhz": (None, 2.5), "margin_min_deg": (50, None)}


def crossing(root, corner, text):
    folder = root / corner / "spec" / "bandwidth" / corner
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)


def test_reads_the_bench_figures(tmp_path):
    crossing(tmp_path, "ss_cold", "margin_deg_n16_b15_t21 = 54.02\nmin_mhz = 1.502\nmax_mhz = 1.669\n"
                                  "margin_min_deg = 52.510\nbandwidth_cpu_s = 262.6\n")
    assert margin_table.crossing_figures(tmp_path, "ss_cold") == {
        "min_mhz": 1.502, "max_mhz": 1.669, "margin_min_deg": 52.51}


def test_limits_come_from_the_specification_rows():
    assert margin_table.limits() == BOUNDS


def test_a_thin_margin_and_a_wide_bandwidth_are_named():
    assert margin_table.misses({"min_mhz": 1.5, "max_mhz": 1.7, "margin_min_deg": 49.9}, BOUNDS) == [
        "margin_min_deg below 50"]
    assert margin_table.misses({"min_mhz": 0.9, "max_mhz": 2.6, "margin_min_deg": 55.0}, BOUNDS) == [
        "min_mhz below 1", "max_mhz above 2.5"]
    assert margin_table.misses({"min_mhz": 1.0, "max_mhz": 2.5, "margin_min_deg": 50.0}, BOUNDS) == []


def test_missing_or_garbled_runs_fail(tmp_path):
    with pytest.raises(margin_table.TableError, match="no bandwidth run"):
        margin_table.crossing_figures(tmp_path, "ff_hot_low")
    crossing(tmp_path, "ss_cold", "min_mhz = 1.5\nmax_mhz = 1.7\n")
    with pytest.raises(margin_table.TableError, match="margin_min_deg"):
        margin_table.crossing_figures(tmp_path, "ss_cold")
    crossing(tmp_path, "ff_hot_low", "min_mhz = 1.5\nmax_mhz = 1.7\nmargin_min_deg = 5O.1\n")
    with pytest.raises(margin_table.TableError, match="not a number"):
        margin_table.crossing_figures(tmp_path, "ff_hot_low")


def test_the_table_fails_on_a_thin_or_missing_crossing(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(margin_table, "limits", lambda: BOUNDS)
    crossing(tmp_path, "ss_cold", "min_mhz = 1.5\nmax_mhz = 1.7\nmargin_min_deg = 56.0\n")
    assert margin_table.main(["margin_table", str(tmp_path), "ss_cold"]) == 0
    crossing(tmp_path, "ff_hot_low", "min_mhz = 1.5\nmax_mhz = 1.7\nmargin_min_deg = 48.0\n")
    assert margin_table.main(["margin_table", str(tmp_path), "ss_cold", "ff_hot_low"]) == 1
    assert "MARGIN_MIN_DEG BELOW 50" in capsys.readouterr().out
    assert margin_table.main(["margin_table", str(tmp_path), "ss_cold", "ss_low_passives"]) == 1
    assert "no figure" in capsys.readouterr().out
