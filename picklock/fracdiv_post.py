import os
import sys

import numpy as np

from picklock import fracdiv_sequence, measure

NAMES = ["v(vco)", "v(fdiv)", "v(modulus)", "v(clock)", "v(xmmd.end2)", "v(xmmd.start)", "v(frac_en)"]
MODULI = range(12, 32)
MODULUS_TOLERANCE = 0.1
START_FALLS = (0, 1)                     # falls of fdiv that the counter may take before the first rise
EDGE_LOW, EDGE_HIGH = 0.2, 0.8
FIRST_TAP_EDGE = 2                       # the ring's first rises are left out of its shape
IDLE_WINDOW = (6e-9, 12e-9)
START_RUNS = ("stopped", "phase0", "phase1", "phase2", "phase3")
DUTY_TOLERANCE = 0.01                    # the inverter's duty cycle against the ring's
FORCED_ALLOWANCE = 2                     # output periods a forced state may miscount
RUNS = ("fast", "slow", "mash", "forced") + START_RUNS


def falling_edges(time, wave, threshold):
    return measure.rising_edges(time, -np.asarray(wave, dtype=float), -threshold)


def last_before(edges, limit, after=-np.inf):
    """The last edge earlier than limit and later than after, or None."""
    found = edges[(edges < limit) & (edges > after)]
    return found[-1] if found.size else None


def read_modulus(time, modulus, at):
    value = float(np.interp(at, time, modulus))
    nearest = int(round(value))
    if abs(value - nearest) > MODULUS_TOLERANCE or nearest not in MODULI:
        raise measure.MeasureError(f"the modulus reads {value:.3f} V at {at:g} s")
    return nearest


def fdiv_periods(time, vco, fdiv, modulus, end2, vdd, skipped=0, enable=None):
    """Return [(modulus, VCO edges, high, gap to the load point)] for every counted fdiv period.

    The high time runs from the rise of fdiv to its fall, and the gap from the fall to the next
    rise of end2, the chain's load point, where the next modulus is latched; both in VCO periods."""
    threshold = vdd / 2
    vco_edges = measure.rising_edges(time, vco, threshold)
    rises = measure.rising_edges(time, fdiv, threshold)
    if enable is not None and enable[0] < threshold:
        # A rise of the integer divider before frac_en rises is no period of the chain.
        switched = measure.rising_edges(time, enable, threshold)
        if switched.size == 0:
            raise measure.MeasureError("frac_en never rises")
        rises = rises[rises > switched[0]]
    falls = falling_edges(time, fdiv, threshold)
    loads = measure.rising_edges(time, end2, threshold)
    if rises.size < skipped + 2:
        raise measure.MeasureError(f"fdiv rises only {rises.size} times")

    periods = []
    for index in range(skipped, rises.size - 1):
        start, end = rises[index], rises[index + 1]
        inside = vco_edges[(vco_edges > start) & (vco_edges <= end)]
        if inside.size < 2:
            raise measure.MeasureError(f"the fdiv period from {start:g} s holds {inside.size} VCO edges")
        fall = falls[(falls > start) & (falls < end)]
        if fall.size != 1:
            raise measure.MeasureError(f"fdiv falls {fall.size} times in the period from {start:g} s")
        load = loads[(loads > fall[0]) & (loads < end)]
        if load.size != 1:
            raise measure.MeasureError(f"end2 rises {load.size} times between the fall at {fall[0]:g} s and the next rise")

        vco_period = (inside[-1] - inside[0]) / (inside.size - 1)
        periods.append((read_modulus(time, modulus, start), int(inside.size),
                        (fall[0] - start) / vco_period, (load[0] - fall[0]) / vco_period))
    return periods, rises, vco_edges


def check_order(path, read, table, needed, skipped=0):
    """The moduli read from the counted periods on against the table, held at its last entry past the end.

    The ideal counter in the deck counts falls of fdiv from the start, and the chain's state at the
    operating point may give one fall before the first rise, which puts the table one entry ahead of
    the periods. Either alignment is taken, the same for the whole run, and nothing else."""
    mismatch = None
    for offset in START_FALLS:
        complete = skipped + offset + len(read)
        expected = [table[min(index, len(table) - 1)] for index in range(skipped + offset, complete)]
        if list(read) == expected:
            if complete < needed:
                raise measure.MeasureError(f"{path}: the run ends after {complete} periods of the {needed} it must cover")
            return offset
        if mismatch is None:
            index = next(k for k, (got, want) in enumerate(zip(read, expected)) if got != want)
            mismatch = (skipped + index, read[index], expected[index])
    raise measure.MeasureError(f"{path}: period {mismatch[0]} runs at modulus {mismatch[1]}, the table holds {mismatch[2]}")


def retiming(time, vco, clock, end2, start, rises, vdd, skipped=0):
    """Setup of end2 to the capturing clock rise, and delay from the launching VCO edge to each counted fdiv rise."""
    threshold = vdd / 2
    vco_edges = measure.rising_edges(time, vco, threshold)
    clock_edges = measure.rising_edges(time, clock, threshold)
    end2_edges = measure.rising_edges(time, end2, threshold)
    start_edges = measure.rising_edges(time, start, threshold)

    setups, delays = [], []
    for index in range(max(skipped, 1), rises.size - 1):
        fdiv_rise = rises[index]
        launch = last_before(start_edges, fdiv_rise, rises[index - 1])
        if launch is None:
            raise measure.MeasureError(f"xmmd.start does not rise before the fdiv rise at {fdiv_rise:g} s")
        previous = last_before(start_edges, rises[index - 1])
        previous = -np.inf if previous is None else previous
        capture = last_before(clock_edges, launch)
        data = last_before(end2_edges, launch, previous)
        if capture is None or data is None:
            raise measure.MeasureError(f"no clock or end2 rise before the start rise at {launch:g} s")
        edge = last_before(vco_edges, capture)
        if edge is None:
            raise measure.MeasureError(f"no VCO rise before the clock rise at {capture:g} s")
        setups.append(capture - data)
        delays.append(fdiv_rise - edge)
    return min(setups), max(delays) - min(delays)


def run_figures(path, vdd, table, needed, fastest=False):
    """Counts, high times and load gaps of a run counted from the first rise of fdiv."""
    time, (vco, fdiv, modulus, clock, end2, start, enable) = measure.read_wrdata(path, NAMES)
    periods, rises, vco_edges = fdiv_periods(time, vco, fdiv, modulus, end2, vdd, enable=enable)
    check_order(path, [period[0] for period in periods], table, needed)
    if vco_edges.size < 20:
        raise measure.MeasureError(f"{path}: the input clock gives {vco_edges.size} edges")

    high = {}
    for modulus_read, _, high_periods, _ in periods:
        high[modulus_read] = min(high.get(modulus_read, np.inf), high_periods)
    figures = {
        "miscounts": sum(1 for modulus_read, count, _, _ in periods if count != modulus_read),
        "periods": len(periods),
        "high": high,
        "gap_min": min(gap for _, _, _, gap in periods),
    }
    if fastest:
        figures["setup_min"], figures["delay_spread"] = retiming(time, vco, clock, end2, start, rises, vdd)
    return figures


def forced_figures(path, vdd, table, needed):
    """Leading miscounted periods after a forced state, and the miscounts: those past the allowance
    among the leading ones, and every one after the first right period."""
    time, (vco, fdiv, modulus, clock, end2, start, enable) = measure.read_wrdata(path, NAMES)
    periods, _, _ = fdiv_periods(time, vco, fdiv, modulus, end2, vdd, enable=enable)
    check_order(path, [period[0] for period in periods], table, needed)
    wrong = [count != modulus_read for modulus_read, count, _, _ in periods]
    recovery = next((index for index, miss in enumerate(wrong) if not miss), len(wrong))
    late = max(recovery - FORCED_ALLOWANCE, 0) + sum(wrong[recovery:])
    return {"recovery": recovery, "miscounts": late, "periods": len(periods)}


def crossings(time, wave, level, rising):
    return measure.rising_edges(time, wave if rising else -wave, level if rising else -level)


def edge_times(time, wave, low, high, rising):
    """20 to 80% times of every whole edge of one direction."""
    first, second = (low, high) if rising else (high, low)
    starts = crossings(time, wave, first, rising)
    ends = crossings(time, wave, second, rising)
    times = []
    for end in ends:
        before = starts[starts < end]
        if before.size:
            times.append(end - before[-1])
    return np.array(times)


def tap_shape(path, vdd, name="v(vco)"):
    """Period, duty cycle and 20 to 80% edges of a clock, from its third rise on."""
    time, (wave,) = measure.read_wrdata(path, [name])
    rises = measure.rising_edges(time, wave, vdd / 2)
    falls = falling_edges(time, wave, vdd / 2)
    if rises.size < FIRST_TAP_EDGE + 4:
        raise measure.MeasureError(f"{path}: the clock rises only {rises.size} times")
    rises = rises[FIRST_TAP_EDGE:]
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    highs = []
    for rise in rises[:-1]:
        fall = falls[falls > rise]
        highs.append(fall[0] - rise)
    start = rises[0] - period / 2
    kept = time >= start
    rise_times = edge_times(time[kept], wave[kept], EDGE_LOW * vdd, EDGE_HIGH * vdd, True)
    fall_times = edge_times(time[kept], wave[kept], EDGE_LOW * vdd, EDGE_HIGH * vdd, False)
    if rise_times.size < 3 or fall_times.size < 3:
        raise measure.MeasureError(f"{path}: too few whole edges")
    return {"period": period, "duty": float(np.mean(highs)) / period,
            "rise": float(np.median(rise_times)), "fall": float(np.median(fall_times))}


def idle_current(path):
    time, (current,) = measure.read_wrdata(path, ["i(vmmd)"])
    window = (time >= IDLE_WINDOW[0]) & (time <= IDLE_WINDOW[1])
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError(f"{path}: the run does not cover {IDLE_WINDOW[0]:g} to {IDLE_WINDOW[1]:g} s")
    return -1e6 * float(np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0]))


def start_figures(records, vdd):
    """Miscounts of the start runs alone, each counted from the first rise of fdiv."""
    missing = [name for name in START_RUNS + ("forced",) if name not in records]
    if missing:
        raise measure.MeasureError(f"no record of the run {', '.join(missing)}")
    sequence = fracdiv_sequence.sequence()
    runs = [run_figures(records[name], vdd, sequence, len(fracdiv_sequence.start_sequence())) for name in START_RUNS]
    forced = forced_figures(records["forced"], vdd, sequence, len(fracdiv_sequence.forced_sequence()))
    return {"start_miscounts": sum(run["miscounts"] for run in runs) + forced["miscounts"],
            "start_runs": len(runs) + 1,
            "start_counted_periods": sum(run["periods"] for run in runs) + forced["periods"],
            "forced_recovery_periods": forced["recovery"]}


def figures(records, shapes, idle, vdd, speedup):
    """The bench's figures from its runs: the two sequences from the inverter, the starts and the
    modulator's cycles on the ring, with the ring probes' shapes that set the inverter's clock."""
    missing = [name for name in RUNS if name not in records]
    if missing:
        raise measure.MeasureError(f"no record of the run {', '.join(missing)}")
    sequence = fracdiv_sequence.sequence()
    mash = fracdiv_sequence.mash_moduli()
    runs = {
        "fast": run_figures(records["fast"], vdd, sequence, len(sequence)),
        "slow": run_figures(records["slow"], vdd, sequence, len(fracdiv_sequence.slow_sequence())),
        "mash": run_figures(records["mash"], vdd, mash, len(mash), fastest=True),
    }

    ratios, duty_errors = [], []
    for setting in ("fast", "slow"):
        drive = tap_shape(records[setting], vdd)
        ring = shapes[setting]
        ratios += [ring["drive_rise"] / ring["rise"], ring["drive_fall"] / ring["fall"]]
        duty_errors.append(abs(drive["duty"] - ring["duty"]))
        if abs(drive["period"] / (speedup * ring["period"]) - 1) > 0.01:
            raise measure.MeasureError(f"the inverter's clock runs at {drive['period']:g} s at the {setting} setting, "
                                       f"not {speedup:g} of the ring's {ring['period']:g} s")
    if max(duty_errors) > DUTY_TOLERANCE:
        raise measure.MeasureError(f"the inverter's duty cycle is {100 * max(duty_errors):.2f} points off the ring's")
    if min(ratios) < 1:
        raise measure.MeasureError(f"an edge of the inverter is {min(ratios):.3f} of the ring's, faster than the ring")

    starts = start_figures({name: records[name] for name in START_RUNS + ("forced",)}, vdd)
    rows = {
        "miscounts": sum(run["miscounts"] for run in runs.values()) + starts["start_miscounts"],
        "counted_periods": sum(run["periods"] for run in runs.values()) + starts["start_counted_periods"],
        "start_miscounts": starts["start_miscounts"],
        "forced_recovery_periods": starts["forced_recovery_periods"],
    }
    for modulus in MODULI:
        seen = [runs[name]["high"][modulus] for name in ("fast", "slow") if modulus in runs[name]["high"]]
        if not seen:
            raise measure.MeasureError(f"no counted period at modulus {modulus}")
        rows[f"high_m{modulus}"] = min(seen)
    rows["load_gap_periods"] = min(run["gap_min"] for run in runs.values())
    rows["setup_ps"] = 1e12 * runs["mash"]["setup_min"]
    rows["delay_spread_ps"] = 1e12 * runs["mash"]["delay_spread"]
    rows["f_fastest_mhz"] = 1e-6 / shapes["fast"]["period"]
    rows["f_slowest_mhz"] = 1e-6 / shapes["slow"]["period"]
    rows["tap_duty_fastest_pct"] = 100 * shapes["fast"]["duty"]
    rows["tap_duty_slowest_pct"] = 100 * shapes["slow"]["duty"]
    rows["drive_edge_ratio_min"] = min(ratios)
    rows["drive_duty_error_pct"] = 100 * max(duty_errors)
    rows["idle_current_ua"] = idle_current(idle)
    return rows
