import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
RESULTS = Path("sky130hd") / "picklock_ctrl" / "base"
CORES = 1  # two threads cost more CPU for the same result
RULE = re.compile(r"^=+$")
UNDERLINE = re.compile(r"^-+$")
NUMBER = r"-?\d+(?:\.\d+)?"
CLOCKS = {"ref_clk": "ref_period_ns", "div_clk": "div_period_ns", "pclk": "bus_period_ns"}
SECTIONS = ("slow setup", "slow hold", "fast setup", "fast hold", "clocks", "derate")


class ReportError(Exception):
    pass


# CORNER REPORT
def sections(text):
    """Each titled section of a report as its list of lines."""
    lines = text.splitlines()
    found = {}
    title = None
    index = 0
    while index < len(lines):
        line = lines[index].rstrip()
        if RULE.match(line):
            if index + 2 >= len(lines) or not UNDERLINE.match(lines[index + 2].strip()):
                raise ReportError(f"section heading without its title at line {index + 1}")
            title = lines[index + 1].strip()
            if title in found:
                raise ReportError(f"section '{title}' appears twice")
            found[title] = []
            index += 3
            continue
        if title is None:
            if line:
                raise ReportError(f"text ahead of the first section: {line!r}")
        else:
            found[title].append(line)
        index += 1
    return found


def table_rows(lines, header, title):
    """The rows under a header and its underline, blank lines left out."""
    content = [line for line in lines if line.strip()]
    if len(content) < 3 or content[0].split() != header or not UNDERLINE.match(content[1].strip()):
        raise ReportError(f"section '{title}' has no {' '.join(header)} table")
    return content[2:]


def worst_slack(lines, title):
    slacks = []
    for row in table_rows(lines, ["Group", "Slack"], title):
        match = re.fullmatch(rf"(\S.*?)\s+({NUMBER})", row.strip())
        if not match:
            raise ReportError(f"unread line in '{title}': {row!r}")
        slacks.append(float(match.group(2)))
    return min(slacks)


def periods(lines):
    found = {}
    for row in table_rows(lines, ["Clock", "Period", "Waveform"], "clocks"):
        match = re.fullmatch(rf"(\S+)\s+({NUMBER})\s+{NUMBER}\s+{NUMBER}", row.strip())
        if not match:
            raise ReportError(f"unread line in 'clocks': {row!r}")
        name, period = match.group(1), float(match.group(2))
        if name in found:
            raise ReportError(f"clock {name} appears twice")
        found[name] = period
    missing = sorted(set(CLOCKS) - set(found))
    if missing:
        raise ReportError(f"no period for {', '.join(missing)}")
    return {CLOCKS[name]: found[name] for name in CLOCKS}


def derate_pct(lines):
    """The smaller of the late and early derates, from the timer's own arrival ratios."""
    ratios = {}
    for row in (line for line in lines if line.strip()):
        match = re.fullmatch(rf"(late|early)\s+(slow|fast)\s+({NUMBER})\s+\S+", row.strip())
        if not match:
            raise ReportError(f"unread line in 'derate': {row!r}")
        if match.group(1) in ratios:
            raise ReportError(f"{match.group(1)} derate appears twice")
        ratios[match.group(1)] = float(match.group(3))
    if set(ratios) != {"late", "early"}:
        raise ReportError("the derate section needs a late and an early line")
    return round(100 * min(ratios["late"] - 1, 1 - ratios["early"]), 3)


def corner_figures(text):
    found = sections(text)
    missing = [title for title in SECTIONS if title not in found]
    if missing:
        raise ReportError(f"no section {', '.join(missing)} in the corner report")
    figures = {}
    for scene in ("slow", "fast"):
        figures[f"setup_slack_{scene}_ns"] = worst_slack(found[f"{scene} setup"], f"{scene} setup")
        figures[f"hold_slack_{scene}_ns"] = worst_slack(found[f"{scene} hold"], f"{scene} hold")
    figures["derate_pct"] = derate_pct(found["derate"])
    figures.update(periods(found["clocks"]))
    return figures


# ROUTING
def route_violations(log_text, drc_text):
    """Entries of the router's DRC report, which must agree with the router's last count."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not counts:
        raise ReportError("the route log gives no violation count")
    entries = 0
    for line in drc_text.splitlines():
        if line.startswith("violation type: "):
            entries += 1
        elif not re.match(r"\t(srcs: |bbox = \()", line) or not entries:
            raise ReportError(f"unread line in the route DRC report: {line!r}")
    if entries != int(counts[-1]):
        raise ReportError(f"the route DRC report lists {entries} violations, "
                          f"the route log counts {counts[-1]}")
    return entries


def read_figures(work):
    logs = work / "logs" / RESULTS
    reports = work / "reports" / RESULTS
    paths = {
        "corners": reports / "6_corners.rpt",
        "route_log": logs / "5_2_route.log",
        "route_drc": reports / "5_route_drc.rpt",
    }
    for path in paths.values():
        if not path.is_file():
            raise ReportError(f"no report {path}")
    figures = {"route_violations": route_violations(paths["route_log"].read_text(),
                                                    paths["route_drc"].read_text())}
    figures.update(corner_figures(paths["corners"].read_text()))
    return figures


# FLOW
def run_flow(work):
    """Runs the stock flow to its final report; gives its CPU seconds and its work folder."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    orfs = work / "orfs"
    shutil.rmtree(orfs, ignore_errors=True)
    orfs.mkdir(parents=True)

    # The flow's make must not inherit the options of a make that called this bench.
    environment = {key: value for key, value in os.environ.items()
                   if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={orfs}",
               f"NUM_CORES={CORES}", "finish"]
    before = os.times()
    with open(work / "flow.log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                env=environment).returncode
    after = os.times()
    if status != 0:
        raise RuntimeError(f"the flow exited with {status}, see {work / 'flow.log'}")
    return (after.children_user - before.children_user
            + after.children_system - before.children_system), orfs


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        cpu, orfs = run_flow(work)
        figures = read_figures(orfs)
    except (RuntimeError, ReportError, OSError) as error:
        print(f"flow bench cannot run: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"flow_cpu_s = {cpu:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
