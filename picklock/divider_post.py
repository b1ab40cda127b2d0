import numpy as np

from picklock import fracdiv_post, measure

NAMES = ["v(vco)", "v(fdiv)", "v(nsel0)", "v(nsel1)"]
SETTINGS = (("fast", "fastest"), ("slow", "slowest"))
RATIOS = {0: 16, 1: 18, 2: 20}
SKIPPED_PERIODS = 2
PERIODS_NEEDED = 3
PERIOD_TOLERANCE = 0.01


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
    return periods


def run_figures(path, vdd):
    time, columns = measure.read_wrdata(path, NAMES)
    periods = divider_periods(time, *columns, vdd)
    for ratio in RATIOS.values():
        seen = sum(1 for n, _, _ in periods if n == ratio)
        if seen < PERIODS_NEEDED:
            raise measure.MeasureError(f"{path}: {seen} settled periods at N = {ratio}, {PERIODS_NEEDED} needed")
    return {
        "miscounts": sum(1 for n, count, _ in periods if count != n),
        "periods": len(periods),
        "duty_min": min(duty for _, _, duty in periods),
        "duty_max": max(duty for _, _, duty in periods),
    }


def drive_edge_ratio(drive, ring, speedup, setting):
    """Slower of the inverter's two edges against the ring's, after checking the inverter's period."""
    if abs(drive["period"] / (speedup * ring["period"]) - 1) > PERIOD_TOLERANCE:
        raise measure.MeasureError(f"the inverter's clock runs at {drive['period']:g} s at the {setting} setting, "
                                   f"not {speedup:g} of the ring's {ring['period']:g} s")
    return min(drive["rise"] / ring["rise"], drive["fall"] / ring["fall"])


def figures(records, shapes, vdd, speedup):
    """Counts and duty of fdiv from the inverter's runs, with the ring probes' shapes that set its clock.

    An inverter edge faster than the ring's fails the bench, because a sharper clock than the
    chip's could hide a miscount."""
    runs, ratios = {}, []
    for setting, _ in SETTINGS:
        runs[setting] = run_figures(records[setting], vdd)
        drive = fracdiv_post.tap_shape(records[setting], vdd)
        ratios.append(drive_edge_ratio(drive, shapes[setting], speedup, setting))
    if min(ratios) < 1:
        raise measure.MeasureError(f"an edge of the inverter is {min(ratios):.3f} of the ring's, faster than the ring")

    rows = {
        "miscounts": sum(run["miscounts"] for run in runs.values()),
        "counted_periods": sum(run["periods"] for run in runs.values()),
        "duty_min_pct": min(run["duty_min"] for run in runs.values()),
        "duty_max_pct": max(run["duty_max"] for run in runs.values()),
    }
    for setting, name in SETTINGS:
        rows[f"f_{name}_mhz"] = 1e-6 / shapes[setting]["period"]
    for setting, name in SETTINGS:
        rows[f"tap_duty_{name}_pct"] = 100 * shapes[setting]["duty"]
    rows["drive_edge_ratio_min"] = min(ratios)
    return rows
