import pytest

from picklock import cpu_report


def run(spec, bench, corner, text, log="command.log"):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / log).write_text(text)


def test_sums_each_bench_over_its_runs(tmp_path):
    run(tmp_path, "loop", "tt", "loop_cpu_s = 500\nloop_total_cpu_s = 600.0\n")
    run(tmp_path, "loop", "ss", "loop_total_cpu_s = 900\nloop_cpu_s = 800\n")
    run(tmp_path, "pfdcp", "tt", "cpu_s=120.0\n", log="run.log")
    table = cpu_report.bench_cpu(tmp_path)
    assert table == {"loop": (1500.0, 2), "pfdcp": (120.0, 1)}


def test_a_deck_figure_in_the_post_log_counts(tmp_path):
    run(tmp_path, "vco", "ff", "no figure here\n", log="run.log")
    (tmp_path / "vco" / "ff" / "post.log").write_text("cpu_s = 42\n")
    assert cpu_report.bench_cpu(tmp_path) == {"vco": (42.0, 1)}


def test_a_run_without_cpu_fails(tmp_path):
    run(tmp_path, "loop", "tt", "loop_cpu_s = 500\n")
    run(tmp_path, "model", "tt", "rj_rms_ps = 4.85\n")
    with pytest.raises(cpu_report.ReportError, match="model"):
        cpu_report.bench_cpu(tmp_path)


def test_a_garbled_figure_fails(tmp_path):
    run(tmp_path, "loop", "tt", "loop_cpu_s = 5O0\n")
    with pytest.raises(cpu_report.ReportError, match="not a number"):
        cpu_report.bench_cpu(tmp_path)


def test_no_runs_fail(tmp_path):
    with pytest.raises(cpu_report.ReportError):
        cpu_report.bench_cpu(tmp_path)
    with pytest.raises(cpu_report.ReportError):
        cpu_report.bench_cpu(tmp_path / "absent")


def test_fault_folders_are_named_by_their_fault():
    assert cpu_report.fault_name("build/signoff/picklock/faults/fault_circuit/run/spec") == "fault_circuit"
    assert cpu_report.fault_name("build/signoff/picklock/spec") == ""


@pytest.mark.parametrize("order", [(300.0, 120.0), (120.0, 300.0)])
def test_an_envelope_sums_its_bench_and_its_fault(order):
    tables = {"": {"divider": (order[0], 3), "vco": (420.0, 3)}, "fault_circuit": {"divider": (order[1], 3)}}
    rows = {group: (minutes, envelope) for group, minutes, envelope in cpu_report.envelope_rows(tables)}
    assert rows["divider and its fault"] == (pytest.approx(7.0), 7)
    assert rows["vco"] == (pytest.approx(7.0), 7)
    assert rows["loop"] == (None, 42)
