import os
import sys

import numpy as np

from picklock import fracdiv_sequence, measure

RUN_FILES = (("fastest", "fracdiv_fast.txt"), ("slowest", "fracdiv_slow.txt"))
NAMES = ["v(vco)", "v(fdiv)", "v(modulus)", "v(clock)", "v(xmmd.end2)", "v(xmmd.start)"]
MODULI = range(12, 32)
SKIPPED_PERIODS = 2
MODULUS_TOLERANCE = 0.1
START_FALLS = (0, 1)                     # falls of fdiv that the counter may take before the first rise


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


def fdiv_periods(time, vco, fdiv, modulus, end2, vdd):
    """Return [(modulus, VCO edges, high, gap to the load point)] for every counted fdiv period.

    The high time runs from the rise of fdiv to its fall, and the gap from the fall to the next
    rise of end2, the chain's load point, where the next modulus is latched; both in VCO periods."""
    threshold = vdd / 2
    vco_edges = measure.rising_edges(time, vco, threshold)
    rises = measure.rising_edges(time, fdiv, threshold)
    falls = falling_edges(time, fdiv, threshold)
    loads = measure.rising_edges(time, end2, threshold)
    if rises.size < SKIPPED_PERIODS + 2:
        raise measure.MeasureError(f"fdiv rises only {rises.size} times")

    periods = []
    for index in range(SKIPPED_PERIODS, rises.size - 1):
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


def check_order(path, read, table, needed):
    """The moduli read from the third period on against the table, held at its last entry past the end.

    The ideal counter in the deck counts falls of fdiv from the start, and the chain's state at the
    operating point may give one fall before the first rise, which puts the table one entry ahead of
    the periods. Either alignment is taken, the same for the whole run, and nothing else."""
    mismatch = None
    for offset in START_FALLS:
        complete = SKIPPED_PERIODS + offset + len(read)
        expected = [table[min(index, len(table) - 1)]
                    for index in range(SKIPPED_PERIODS + offset, SKIPPED_PERIODS + offset + len(read))]
        if list(read) == expected:
            if complete < needed:
                raise measure.MeasureError(f"{path}: the run ends after {complete} periods of the {needed} it must cover")
            return offset
        if mismatch is None:
            index = next(k for k, (got, want) in enumerate(zip(read, expected)) if got != want)
            mismatch = (SKIPPED_PERIODS + index, read[index], expected[index])
    raise measure.MeasureError(f"{path}: period {mismatch[0]} runs at modulus {mismatch[1]}, the table holds {mismatch[2]}")


def retiming(time, vco, clock, end2, start, rises, vdd):
    """Setup of end2 to the capturing clock rise, and delay from the launching VCO edge to each counted fdiv rise."""
    threshold = vdd / 2
    vco_edges = measure.rising_edges(time, vco, threshold)
    clock_edges = measure.rising_edges(time, clock, threshold)
    end2_edges = measure.rising_edges(time, end2, threshold)
    start_edges = measure.rising_edges(time, start, threshold)

    setups, delays = [], []
    for index in range(SKIPPED_PERIODS, rises.size - 1):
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
    time, (vco, fdiv, modulus, clock, end2, start) = measure.read_wrdata(path, NAMES)
    periods, rises, vco_edges = fdiv_periods(time, vco, fdiv, modulus, end2, vdd)
    check_order(path, [period[0] for period in periods], table, needed)
    if vco_edges.size < 20:
        raise measure.MeasureError(f"{path}: the ring gives {vco_edges.size} edges")

    high = {}
    for modulus_read, _, high_periods, _ in periods:
        high[modulus_read] = min(high.get(modulus_read, np.inf), high_periods)
    span = vco_edges[-1] - vco_edges[10]
    figures = {
        "miscounts": sum(1 for modulus_read, count, _, _ in periods if count != modulus_read),
        "periods": len(periods),
        "high": high,
        "gap_min": min(gap for _, _, _, gap in periods),
        "f_mhz": 1e-6 * (vco_edges.size - 11) / span,
    }
    if fastest:
        figures["setup_min"], figures["delay_spread"] = retiming(time, vco, clock, end2, start, rises, vdd)
    return figures


def figures(folder, vdd, sweep=None, table=None):
    sweep = fracdiv_sequence.sweep() if sweep is None else sweep
    table = fracdiv_sequence.moduli() if table is None else table
    files = dict(RUN_FILES)
    fast = run_figures(os.path.join(folder, files["fastest"]), vdd, table, len(table), fastest=True)
    slow = run_figures(os.path.join(folder, files["slowest"]), vdd, table, len(sweep))

    rows = {
        "miscounts": fast["miscounts"] + slow["miscounts"],
        "counted_periods": fast["periods"] + slow["periods"],
    }
    for modulus in MODULI:
        seen = [run["high"][modulus] for run in (fast, slow) if modulus in run["high"]]
        if not seen:
            raise measure.MeasureError(f"no counted period at modulus {modulus}")
        rows[f"high_m{modulus}"] = min(seen)
    rows["load_gap_periods"] = min(fast["gap_min"], slow["gap_min"])
    rows["setup_ps"] = 1e12 * fast["setup_min"]
    rows["delay_spread_ps"] = 1e12 * fast["delay_spread"]
    rows["f_fastest_mhz"] = fast["f_mhz"]
    rows["f_slowest_mhz"] = slow["f_mhz"]
    return rows


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"fracdiv_post: no supply voltage: {error}", file=sys.stderr)
        return 1
    try:
        rows = figures(os.environ.get("SIGNOFF_DIR", "."), vdd)
    except measure.MeasureError as error:
        print(f"fracdiv_post: {error}", file=sys.stderr)
        return 1
    for name, value in rows.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
