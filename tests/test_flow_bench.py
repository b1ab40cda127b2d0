from pathlib import Path

import pytest

from picklock import flow_bench

CASES = Path(__file__).parent / "cases"
GOOD = (CASES / "flow_corners_good.rpt").read_text()
CLEAN_LOG = (CASES / "flow_route_clean.log").read_text()
THREE_DRC = (CASES / "flow_route_drc_three.rpt").read_text()


def slack_section(title, rows):
    table = "\n".join(f"{name:<38}{value:>7.3f}" for name, value in rows)
    return (f"\n{'=' * 75}\n{title}\n{'-' * 75}\nGroup                                   Slack\n"
            f"{'-' * 45}\n{table}\n\n")


def test_the_flow_report_gives_every_figure():
    figures = flow_bench.corner_figures(GOOD)
    assert figures == {
        "setup_slack_slow_ns": 0.253,
        "hold_slack_slow_ns": 0.289,
        "setup_slack_fast_ns": 2.640,
        "hold_slack_fast_ns": 0.118,
        "derate_pct": 5.0,
        "ref_period_ns": 20.0,
        "div_period_ns": 5.5,
        "bus_period_ns": 10.0,
    }


def test_a_missing_section_fails():
    with pytest.raises(flow_bench.ReportError, match="derate"):
        flow_bench.corner_figures((CASES / "flow_corners_no_derate.rpt").read_text())


def test_a_garbled_slack_fails():
    with pytest.raises(flow_bench.ReportError, match="unread line"):
        flow_bench.corner_figures((CASES / "flow_corners_garbled.rpt").read_text())


@pytest.mark.parametrize("rows", [
    [("div_clk", 0.40), ("path delay", -0.15), ("pclk", 1.20)],
    [("pclk", 1.20), ("path delay", -0.15), ("div_clk", 0.40)],
])
def test_the_worst_slack_is_the_smallest_in_either_order(rows):
    found = flow_bench.sections(slack_section("slow setup", rows))
    assert flow_bench.worst_slack(found["slow setup"], "slow setup") == -0.15


def test_a_scene_without_paths_fails():
    text = f"\n{'=' * 75}\nfast hold\n{'-' * 75}\nNo paths found.\n"
    found = flow_bench.sections(text)
    with pytest.raises(flow_bench.ReportError, match="no Group Slack table"):
        flow_bench.worst_slack(found["fast hold"], "fast hold")


@pytest.mark.parametrize("lines", [
    ["late slow 1.0500 a/D", "early fast 0.9700 b/D"],
    ["early fast 0.9700 b/D", "late slow 1.0500 a/D"],
])
def test_the_derate_is_the_smaller_of_late_and_early_in_either_order(lines):
    assert flow_bench.derate_pct(lines) == pytest.approx(3.0)


def test_a_derate_without_its_early_line_fails():
    with pytest.raises(flow_bench.ReportError, match="late and an early"):
        flow_bench.derate_pct(["late slow 1.0500 a/D"])


def test_a_clock_missing_from_the_table_fails():
    text = GOOD.replace("pclk                     10.00        0.00      5.00\n", "")
    with pytest.raises(flow_bench.ReportError, match="no period for pclk"):
        flow_bench.corner_figures(text)


def test_a_clean_route_has_no_violations():
    assert flow_bench.route_violations(CLEAN_LOG, "") == 0


def test_every_listed_violation_is_counted():
    log = CLEAN_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    assert flow_bench.route_violations(log, THREE_DRC) == 3


def test_a_report_that_disagrees_with_the_router_fails():
    with pytest.raises(flow_bench.ReportError, match="lists 3 violations"):
        flow_bench.route_violations(CLEAN_LOG, THREE_DRC)


def test_a_route_log_without_a_count_fails():
    log = "\n".join(line for line in CLEAN_LOG.splitlines() if "DRT-0199" not in line)
    with pytest.raises(flow_bench.ReportError, match="no violation count"):
        flow_bench.route_violations(log, "")


def test_a_garbled_violation_fails():
    log = CLEAN_LOG.replace("Number of violations = 0.", "Number of violations = 3.")
    drc = THREE_DRC.replace("\tbbox = (86.0900", "bbox (86.0900")
    with pytest.raises(flow_bench.ReportError, match="unread line"):
        flow_bench.route_violations(log, drc)


def test_a_missing_report_fails(tmp_path):
    reports = tmp_path / "reports" / flow_bench.RESULTS
    logs = tmp_path / "logs" / flow_bench.RESULTS
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_corners.rpt").write_text(GOOD)
    (logs / "5_2_route.log").write_text(CLEAN_LOG)
    with pytest.raises(flow_bench.ReportError, match="5_route_drc.rpt"):
        flow_bench.read_figures(tmp_path)

    (reports / "5_route_drc.rpt").write_text("")
    assert flow_bench.read_figures(tmp_path)["route_violations"] == 0
