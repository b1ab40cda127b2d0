import os
import sys

import numpy as np

from picklock import measure

RUN_FILES = (("fastest", "divider_fast.txt"), ("slowest", "divider_slow.txt"))
RATIOS = {0: 16, 1: 18, 2: 20}
SKIPPED_PERIODS = 2
PERIODS_NEEDED = 3


def falling_edges(time, wave, threshold):
    return measure.rising_edges(time, -np.asarray(wave, dtype=float), -threshold)


def divider_periods(time, vco, fdiv, nsel0, nsel1, vdd):
    """Return [(N, counted VCO periods, duty in %)] for every settled fdiv period.

    A period is counted when nsel held one value from the start of the period
    before it to its own end, so the period in which nsel changes and the one
    after it are left out, as are the first SKIPPED_PERIODS of the run.
    """
    threshold = vdd / 2
    vco_edges = measure.rising_edges(time, vco, threshold)
    rises = measure.rising_edges(time, fdiv, threshold)
    falls = falling_edges(time, fdiv, threshold)
    changes = np.sort(np.concatenate([measure.rising_edges(time, nsel, threshold)
                                      for nsel in (nsel0, nsel1)] +
                                     [falling_edges(time, nsel, threshold) for nsel in (nsel0, nsel1)]))
    if rises.size < SKIPPED_PERIODS + 2:
        raise measure.MeasureError(f"fdiv rises only {rises.size} times")

    periods = []
    for index in range(SKIPPED_PERIODS, rises.size - 1):
        before, start, end = rises[index - 1], rises[index], rises[index + 1]
        if np.any((changes > before) & (changes <= end)):
            continue
        code = int(np.interp(start, time, nsel0) > threshold) + 2 * int(np.interp(start, time, nsel1) > threshold)
        if code not in RATIOS:
            raise measure.MeasureError(f"nsel reads {code} at {start:g} s")
        count = int(np.count_nonzero((vco_edges > start) & (vco_edges <= end)))
        fall = falls[(falls > start) & (falls < end)]
        if fall.size != 1:
            raise measure.MeasureError(f"fdiv falls {fall.size} times in the period from {start:g} s")
        periods.append((RATIOS[code], count, 100.0 * (fall[0] - start) / (end - start)))
    return periods, vco_edges


def run_figures(path, vdd):
    names = ["v(vco)", "v(fdiv)", "v(nsel0)", "v(nsel1)"]
    time, columns = measure.read_wrdata(path, names)
    periods, vco_edges = divider_periods(time, *columns, vdd)
    for ratio in RATIOS.values():
        seen = sum(1 for n, _, _ in periods if n == ratio)
        if seen < PERIODS_NEEDED:
            raise measure.MeasureError(f"{path}: {seen} settled periods at N = {ratio}, {PERIODS_NEEDED} needed")
    if vco_edges.size < 20:
        raise measure.MeasureError(f"{path}: the ring gives {vco_edges.size} edges")
    span = vco_edges[-1] - vco_edges[10]
    return {
        "miscounts": sum(1 for n, count, _ in periods if count != n),
        "periods": len(periods),
        "duty_min": min(duty for _, _, duty in periods),
        "duty_max": max(duty for _, _, duty in periods),
        "f_mhz": 1e-6 * (vco_edges.size - 11) / span,
    }


def figures(folder, vdd):
    runs = {name: run_figures(os.path.join(folder, file), vdd) for name, file in RUN_FILES}
    return {
        "miscounts": sum(run["miscounts"] for run in runs.values()),
        "counted_periods": sum(run["periods"] for run in runs.values()),
        "duty_min_pct": min(run["duty_min"] for run in runs.values()),
        "duty_max_pct": max(run["duty_max"] for run in runs.values()),
        "f_fastest_mhz": runs["fastest"]["f_mhz"],
        "f_slowest_mhz": runs["slowest"]["f_mhz"],
    }


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        rows = figures(os.environ.get("SIGNOFF_DIR", "."), vdd)
    except (KeyError, ValueError) as error:
        print(f"divider_post: no supply voltage: {error}", file=sys.stderr)
        return 1
    except measure.MeasureError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        return 1
    for name, value in rows.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
