import re
import sys
from collections import defaultdict
from pathlib import Path

LOGS = ("run.log", "command.log", "post.log")
CPU_LINE = re.compile(r"^\s*(\w*cpu_s)\s*=\s*(\S+)\s*$", re.M)


# The plan's envelope of each bench in CPU-minutes over its corners, with the faults that rerun it.
ENVELOPES = (
    ("loop", (("", "loop"),), 42),
    ("model", (("", "model"),), 26),
    ("bandwidth and its fault", (("", "bandwidth"), ("fault_circuit_model", "bandwidth")), 20),
    ("fracdiv", (("", "fracdiv"),), 18),
    ("pfdcp", (("", "pfdcp"),), 8),
    ("vco", (("", "vco"),), 7),
    ("divider and its fault", (("", "divider"), ("fault_circuit", "divider")), 7),
    ("startup", (("", "startup"),), 6),
    ("logic, reset, flow and the logic faults", (("", "logic"), ("", "reset"), ("", "flow"),
                                                 ("fault_logic", "logic"), ("fault_frac", "logic")), 8),
)


class ReportError(ValueError):
    """A run folder whose logs give no CPU time."""


def run_cpu(folder):
    """Largest CPU figure that a run printed; a bench's whole-run figure includes its parts."""
    values = []
    for name in LOGS:
        path = folder / name
        if not path.exists():
            continue
        for label, text in CPU_LINE.findall(path.read_text(errors="replace")):
            try:
                values.append(float(text))
            except ValueError as error:
                raise ReportError(f"{path}: {label} = {text} is not a number") from error
    if not values:
        raise ReportError(f"{folder} printed no CPU time")
    return max(values)


def run_folders(spec):
    """Every folder under spec/BENCH/ that holds a run's log, with its bench."""
    for path in sorted(spec.rglob("*.log")):
        if path.name in ("run.log", "command.log") and path.parent != spec:
            yield path.relative_to(spec).parts[0], path.parent


def bench_cpu(spec):
    spec = Path(spec)
    if not spec.is_dir():
        raise ReportError(f"no run folder {spec}")
    totals, runs = defaultdict(float), defaultdict(int)
    for bench, folder in run_folders(spec):
        totals[bench] += run_cpu(folder)
        runs[bench] += 1
    if not totals:
        raise ReportError(f"{spec} holds no run")
    return {bench: (totals[bench], runs[bench]) for bench in sorted(totals)}


def fault_name(spec):
    """The fault whose rerun a spec folder holds (build/signoff/NAME/faults/FAULT/run/spec), or ""."""
    parts = Path(spec).parts
    return parts[-3] if len(parts) >= 4 and parts[-4] == "faults" else ""


def envelope_rows(tables):
    """Each envelope's benches summed over the runs found, as (group, CPU-minutes, envelope)."""
    rows = []
    for group, members, envelope in ENVELOPES:
        found = [tables[fault][bench][0] for fault, bench in members if bench in tables.get(fault, {})]
        rows.append((group, sum(found) / 60 if found else None, envelope))
    return rows


def main(argv):
    if len(argv) < 2:
        print("usage: python3 -m picklock.cpu_report SPEC_FOLDER [SPEC_FOLDER ...]", file=sys.stderr)
        return 2
    status = 0
    tables = {}
    for spec in argv[1:]:
        try:
            table = bench_cpu(spec)
        except (ReportError, OSError) as error:
            print(f"cpu report: {error}", file=sys.stderr)
            status = 1
            continue
        tables[fault_name(spec)] = table
        print(f"CPU by bench in {spec}:")
        for bench, (seconds, count) in table.items():
            print(f"  {bench:<12} {seconds / 60:7.1f} CPU-min in {count} runs")
        print(f"  {'sum':<12} {sum(seconds for seconds, _ in table.values()) / 60:7.1f} CPU-min")

    # ENVELOPES
    # Printed beside each bench, not gated: the same run costs up to twice the CPU on another host,
    # and the budget is the run's wall time.
    print("CPU against the plan's envelopes:")
    for group, minutes, envelope in envelope_rows(tables):
        if minutes is None:
            print(f"  {group:<40} no run found, envelope {envelope}")
        else:
            flag = "  over its envelope" if minutes > envelope else ""
            print(f"  {group:<40} {minutes:6.1f} CPU-min, envelope {envelope}{flag}")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
