import re
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "picklock.limits.toml"
FIGURES = ("min_mhz", "max_mhz", "margin_min_deg")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class TableError(ValueError):
    """A crossing run that gave no usable bandwidth or margin."""


def limits(path=LIMITS):
    """Least and greatest allowed value of each bandwidth bench figure, from the specification's rows."""
    rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    bounds = {}
    for row in rows:
        bench, _, figure = row.get("figure", "").partition(".")
        if bench == "bandwidth" and figure in FIGURES:
            bounds[figure] = (row.get("min"), row.get("max"))
    missing = [figure for figure in FIGURES if figure not in bounds]
    if missing:
        raise TableError(f"{path} has no row for bandwidth.{', bandwidth.'.join(missing)}")
    return bounds


def crossing_figures(root, corner):
    """The bandwidth bench's own figures at one crossing, from its command log."""
    log = Path(root) / corner / "spec" / "bandwidth" / corner / "command.log"
    if not log.exists():
        raise TableError(f"{corner}: no bandwidth run ({log})")
    printed = dict(FIGURE_LINE.findall(log.read_text(errors="replace")))
    figures = {}
    for name in FIGURES:
        if name not in printed:
            raise TableError(f"{corner}: the run printed no {name}")
        try:
            figures[name] = float(printed[name])
        except ValueError as error:
            raise TableError(f"{corner}: {name} = {printed[name]} is not a number") from error
    return figures


def misses(figures, bounds):
    """Figures outside the specification's limits, as text."""
    found = []
    for name in FIGURES:
        least, greatest = bounds[name]
        if least is not None and figures[name] < least:
            found.append(f"{name} below {least:g}")
        if greatest is not None and figures[name] > greatest:
            found.append(f"{name} above {greatest:g}")
    return found


def main(argv):
    if len(argv) < 3:
        print("usage: python3 -m picklock.margin_table RUN_ROOT CORNER [CORNER ...]", file=sys.stderr)
        return 2
    try:
        bounds = limits()
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        print(f"margin table: {error}", file=sys.stderr)
        return 1
    status = 0
    print(f"{'crossing':<18} {'fc least (MHz)':>15} {'fc greatest (MHz)':>18} {'margin least (deg)':>19}  status")
    for corner in argv[2:]:
        try:
            figures = crossing_figures(argv[1], corner)
        except (TableError, OSError) as error:
            print(f"{corner:<18} {'-':>15} {'-':>18} {'-':>19}  no figure: {error}")
            status = 1
            continue
        missed = misses(figures, bounds)
        status |= bool(missed)
        print(f"{corner:<18} {figures['min_mhz']:15.3f} {figures['max_mhz']:18.3f} {figures['margin_min_deg']:19.2f}  "
              + ("; ".join(missed).upper() if missed else "met"))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
