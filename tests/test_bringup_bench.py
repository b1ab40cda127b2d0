import pytest

from picklock.model import bringup_bench as host


def result(name, ok=True, **figures):
    return dict(name=name, ok=ok, reason="" if ok else "returned timed out", **figures)


def complete(**changes):
    results = {name: result(name) for name in host.LOCK_CASES + host.OWN_CASES}
    results[host.REFERENCE_ABSENT] = result(host.REFERENCE_ABSENT, report_us=1.91)
    results.update(changes)
    return list(results.values())


def test_figures_count_failures_apart():
    figures = host.figures(complete(lock_n18=result("lock_n18", ok=False),
                                    calibration_fails=result("calibration_fails", ok=False),
                                    ratio_changed_after_lock=result("ratio_changed_after_lock", ok=False)))
    assert figures == {"bringup_failures": 1, "ref_absent_report_us": 1.91, "bringup_case_failures": 2}
    assert host.figures(complete())["bringup_failures"] == 0


def test_reference_absent_that_was_not_reported_has_no_time():
    missed = result(host.REFERENCE_ABSENT, ok=False, report_us=3.0)
    assert host.figures(complete(reference_absent=missed))["ref_absent_report_us"] is None
    with pytest.raises(host.BringupError, match="no report time"):
        host.figures(complete(reference_absent=result(host.REFERENCE_ABSENT, report_us=None)))


def test_a_missing_case_fails():
    results = [r for r in complete() if r["name"] != "lock_n20"]
    with pytest.raises(host.BringupError, match="lock_n20"):
        host.figures(results)


def test_describe_names_a_miss():
    line = host.describe(result("lock_n16", ok=False, report_us=25.76, polls=858))
    assert line == "bringup case lock_n16: MISS returned timed out (report_us 25.76, polls 858)"


def test_missing_or_stale_builds_fail(tmp_path):
    library = tmp_path / "libpicklock.so"
    with pytest.raises(host.BringupError, match="make verilator"):
        host.prebuilt(tmp_path, library)

    (tmp_path / host.TOP).write_text("")
    (tmp_path / host.DIGEST).write_text("0" * 64 + "\n")
    with pytest.raises(host.BringupError, match="other RTL"):
        host.prebuilt(tmp_path, library)

    (tmp_path / host.DIGEST).write_text(host.rtl_digest(host.rtl_sources()) + "\n")
    with pytest.raises(host.BringupError, match="make sw"):
        host.prebuilt(tmp_path, library)
    library.write_text("")
    host.prebuilt(tmp_path, library)
    with pytest.raises(host.BringupError, match="does not load"):
        host.Library(library)


def test_digest_follows_every_source(tmp_path):
    first, second = tmp_path / "a.sv", tmp_path / "b.sv"
    first.write_text("module a; endmodule\n")
    second.write_text("module b; endmodule\n")
    digest = host.rtl_digest([first, second])
    second.write_text("module b (input x); endmodule\n")
    assert host.rtl_digest([first, second]) != digest


def test_driver_fails_without_a_build(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(host, "SIMULATOR", tmp_path / "verilator")
    params = host.ROOT / "tests" / "cases" / "params_example.json"
    assert host.main(["run", str(params), str(tmp_path / "run")]) == 1
    assert "make verilator" in capsys.readouterr().err
    assert host.main(["sideways"]) == 2


def test_simulated_cases_are_the_judged_ones():
    from picklock.model import bringup_cases

    names = [name for name, _ in bringup_cases.CASES]
    assert sorted(names) == sorted(host.LOCK_CASES + host.OWN_CASES + (host.REFERENCE_ABSENT,))
