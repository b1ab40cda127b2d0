"""Judges the crossing runs of make crossings from their logs.

Usage: python3 -m picklock.crossings PENDING LOG...

A run that signoff sim failed is open when every row that it missed or could not measure stands
in PENDING (signoff/pending), and fails otherwise, also when it failed with no such row.
"""

import re
import sys
from pathlib import Path

FAILED_MARK = "crossing run failed:"
ROW_LINE = re.compile(r"^row (\w+), (met|missed|measured|not measured)(?: on the schematic)?: (.*)$")
PENDING_LINE = re.compile(r"^picklock:spec:(\w+)\s")


class CrossingError(RuntimeError):
    """A log or pending list that cannot be read."""


def pending_rows(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"no pending list: {error}") from error
    return {match.group(1) for match in map(PENDING_LINE.match, lines) if match}


def read_log(path):
    """Rows of one run as (name, status, text), and whether the run failed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"{path}: no log") from error
    rows = [match.groups() for match in map(ROW_LINE.match, lines) if match]
    failed = any(line.startswith(FAILED_MARK) for line in lines)
    if not failed and not any(line.startswith("Not a sign-off.") for line in lines):
        raise CrossingError(f"{path}: the run neither finished nor failed")
    return rows, failed


def judge(path, pending):
    """Lines for one run and its verdict: passed, open (pending rows only) or failed."""
    rows, failed = read_log(path)
    missed = [(name, status, text) for name, status, text in rows if status in ("missed", "not measured")]
    lines = [f"{Path(path).stem}: row {name} {status}" + ", pending" * (name in pending) + f": {text}"
             for name, status, text in missed]
    if not failed:
        return lines, "passed"
    if not missed:
        return lines + [f"{Path(path).stem}: the run failed with no missed row"], "failed"
    return lines, "failed" if any(name not in pending for name, _, _ in missed) else "open"


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        pending = pending_rows(argv[1])
    except CrossingError as error:
        print(error, file=sys.stderr)
        return 1
    counts = {"passed": 0, "open": 0, "failed": 0}
    for path in argv[2:]:
        try:
            lines, verdict = judge(path, pending)
        except CrossingError as error:
            lines, verdict = [str(error)], "failed"
        for line in lines:
            print(line)
        counts[verdict] += 1
    print(f"crossing runs: {counts['passed']} passed, {counts['open']} open on pending rows only, {counts['failed']} failed")
    return 1 if counts["failed"] else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
