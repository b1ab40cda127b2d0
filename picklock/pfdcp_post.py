"""Static phase error and pump currents from the pfdcp testbench's charge table."""

import math
import os
import re
import sys

import numpy as np

from picklock import netlist

RESULT_FILE = "pfdcp_charge.txt"
NETLIST_FILE = "cells.spice"
VARACTOR = re.compile(r"^sky130_fd_pr__cap_var\w*$")
FIELDS = ("code", "vwin", "toff_ps", "q_int", "q_prop", "rp", "w_up", "w_dn", "skew", "skew_b", "p_supply",
          "period")


class ChargeTableError(ValueError):
    """A charge table that cannot give the figures."""


def varactor_ratio(text):
    """Kp/Ki of the core: gate area of the varactors whose wells are on vprop over those on vint.

    Every varactor of vco_core counts, whether drawn as one device with vm, as fingers or as
    separate devices, and whether the core is its schematic or its extraction.
    """
    areas = {"vint": 0.0, "vprop": 0.0}
    try:
        devices = netlist.flatten(netlist.subcircuits(text), "vco_core")
        for path, terminals, model, sizes in devices:
            if not VARACTOR.match(model):
                continue
            if len(terminals) != 3 or terminals[1] not in areas:
                raise ChargeTableError(f"varactor {path} has its well on neither vint nor vprop")
            scale = netlist.number(sizes.get("vm", "1")) * netlist.number(sizes.get("m", "1"))
            areas[terminals[1]] += netlist.number(sizes["w"]) * netlist.number(sizes["l"]) * scale
    except KeyError as error:
        raise ChargeTableError(f"a varactor of vco_core has no {error.args[0]}") from error
    except netlist.NetlistError as error:
        raise ChargeTableError(str(error)) from error
    if areas["vint"] <= 0 or areas["vprop"] <= 0:
        raise ChargeTableError("vco_core needs varactors on both vint and vprop")
    return areas["vprop"] / areas["vint"]


def parse_table(text):
    """Points of the table as dictionaries of floats, one per 'point' line."""
    points = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0] != "point":
            raise ChargeTableError(f"line {number}: not a point line: {line!r}")

        values = {}
        for word in words[1:]:
            name, equals, value = word.partition("=")
            if not equals:
                raise ChargeTableError(f"line {number}: no value in {word!r}")
            try:
                values[name] = float(value)
            except ValueError as error:
                raise ChargeTableError(f"line {number}: {name} is {value!r}") from error
        missing = [name for name in FIELDS if name not in values]
        if missing:
            raise ChargeTableError(f"line {number}: no {', '.join(missing)}")
        if not all(math.isfinite(values[name]) for name in FIELDS):
            raise ChargeTableError(f"line {number}: a value is not finite")
        points.append(values)

    if not points:
        raise ChargeTableError("the table has no points")
    return points


def zero_crossing(offsets, charges):
    """Offset at which the net charge crosses zero, linear between the two bracketing points.

    Outside the swept range the end segment nearer to zero charge is extended.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise ChargeTableError("a zero crossing needs two or more points")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) == 0):
        raise ChargeTableError("an offset appears twice")

    for index in range(offsets.size - 1):
        low, high = charges[index], charges[index + 1]
        if low == 0:
            return float(offsets[index])
        if low * high < 0 or high == 0:
            return float(offsets[index] - low * (offsets[index + 1] - offsets[index]) / (high - low))

    index = 0 if abs(charges[0]) < abs(charges[-1]) else offsets.size - 2
    slope = (charges[index + 1] - charges[index]) / (offsets[index + 1] - offsets[index])
    if slope == 0:
        raise ChargeTableError("the net charge does not change with offset")
    return float(offsets[index] - charges[index] / slope)


def pump_currents(offsets_ps, charges):
    """Up and down currents (A) from the charge slopes on either side of zero offset.

    A positive offset lengthens up, so the slope above zero is the up current and
    the slope below zero the down current.
    """
    offsets = np.asarray(offsets_ps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    upper = offsets >= 0
    lower = offsets <= 0
    if np.count_nonzero(upper) < 2 or np.count_nonzero(lower) < 2:
        raise ChargeTableError("currents need two offsets on each side of zero")

    def slope(mask):
        x, y = offsets[mask], charges[mask]
        first, last = np.argmin(x), np.argmax(x)
        return (y[last] - y[first]) / ((x[last] - x[first]) * 1e-12)

    return float(slope(upper)), float(slope(lower))


def mean_current(offsets_ps, charges):
    """Mean of the up and down currents (A), from the charge slope between the outermost offsets."""
    offsets = np.asarray(offsets_ps, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or np.ptp(offsets) == 0:
        raise ChargeTableError("a current needs two offsets")
    first, last = np.argmin(offsets), np.argmax(offsets)
    return float((charges[last] - charges[first]) / ((offsets[last] - offsets[first]) * 1e-12))


def mismatch_pct(up, down):
    """Up less down as a share of their mean, in %."""
    mean = 0.5 * (up + down)
    if mean <= 0:
        raise ChargeTableError(f"pump currents {up:g} A and {down:g} A do not both flow")
    return 100.0 * (up - down) / mean


def worst_magnitude(values):
    """Largest magnitude of a list of signed values."""
    values = list(values)
    if not values:
        raise ChargeTableError("nothing to take the worst of")
    return max(abs(value) for value in values)


def worst_signed(values):
    """The value of largest magnitude, with its sign."""
    values = list(values)
    if not values:
        raise ChargeTableError("nothing to take the worst of")
    return max(values, key=abs)


def group_points(points):
    """Points grouped by (code, window voltage), each as sorted arrays."""
    groups = {}
    for point in points:
        groups.setdefault((int(round(point["code"])), point["vwin"]), []).append(point)

    tables = {}
    for key, members in groups.items():
        members.sort(key=lambda point: point["toff_ps"])
        tables[key] = {name: np.array([point[name] for point in members]) for name in FIELDS}
    return tables


def static_errors(points, gain_ratio=1.0):
    """Signed static phase error (ps) at every (code, window), the proportional offset carried into vint."""
    tables = group_points(points)
    codes = sorted({code for code, _ in tables})
    errors = {}
    for code in codes:
        windows = sorted(window for c, window in tables if c == code)
        if len(windows) < 2:
            raise ChargeTableError(f"code {code} has fewer than two window points")
        crossings, carried = [], []
        for window in windows:
            table = tables[(code, window)]
            offsets = table["toff_ps"]
            crossing = zero_crossing(offsets, table["q_int"])
            crossings.append(crossing)

            # The proportional pump's net charge at the crossing shifts vprop through Rp, and the
            # loop makes up for it by moving vint along the integral varactor.
            charge = float(np.polyval(np.polyfit(offsets, table["q_prop"], 1), crossing))
            if offsets[0] <= crossing <= offsets[-1]:
                charge = float(np.interp(crossing, offsets, table["q_prop"]))
            vprop_shift = charge / np.mean(table["period"]) * np.mean(table["rp"])
            carried.append(window - gain_ratio * vprop_shift)

        slope = np.polyfit(windows, crossings, 1)[0]
        for window, crossing, shifted in zip(windows, crossings, carried):
            errors[(code, window)] = crossing + slope * (shifted - window)
    return errors


def figures(points, gain_ratio=1.0):
    """Every printed figure of the bench, from the parsed table."""
    tables = group_points(points)
    if len({code for code, _ in tables}) < 2:
        raise ChargeTableError("the table needs trim codes 0 and 31")
    result = {"static_phase_error_ps": worst_magnitude(static_errors(points, gain_ratio).values())}

    # UP AND DOWN CURRENTS
    # Only points with offsets on both sides of zero and at zero split the two currents.
    match_int, match_prop, pulses, skews, skews_bar = [], [], [], [], []
    for table in tables.values():
        offsets = table["toff_ps"]
        zero = np.argmin(np.abs(offsets))
        pulses.extend([table["w_up"][zero], table["w_dn"][zero]])
        if offsets[zero] != 0 or offsets[0] >= 0 or offsets[-1] <= 0:
            continue
        match_int.append(mismatch_pct(*pump_currents(offsets, table["q_int"])))
        match_prop.append(mismatch_pct(*pump_currents(offsets, table["q_prop"])))
        skews.append(table["skew"][zero])
        skews_bar.append(table["skew_b"][zero])
    if not match_int:
        raise ChargeTableError("no point has the offsets that split the up and down currents")
    result["up_dn_match_pct"] = worst_magnitude(match_int)
    result["up_dn_match_prop_pct"] = worst_magnitude(match_prop)

    # SKEW AT THE PUMP SWITCHES
    # With the inputs together, the time by which up rises after dn, and upb falls after dnb.
    result["up_dn_skew_ps"] = worst_signed(skews) * 1e12
    result["upb_dnb_skew_ps"] = worst_signed(skews_bar) * 1e12

    # CURRENTS AT THE MIDDLE OF THE WINDOW
    codes = sorted({code for code, _ in tables})
    for code in (codes[0], codes[-1]):
        windows = sorted(window for c, window in tables if c == code)
        table = tables[(code, windows[len(windows) // 2])]
        ip = mean_current(table["toff_ps"], table["q_prop"])
        ii = mean_current(table["toff_ps"], table["q_int"])
        if ip <= 0 or ii <= 0:
            raise ChargeTableError(f"no pump current at code {code}")
        result[f"ip_code{code}_ua"] = ip * 1e6
        result[f"ii_code{code}_ua"] = ii * 1e6
        result[f"ii_over_ip_code{code}"] = ii / ip
        result[f"iprp_code{code}_v"] = ip * float(np.mean(table["rp"]))
        result[f"power_code{code}_mw"] = float(np.mean(table["p_supply"])) * 1e3

    result["pfd_min_pulse_ps"] = min(pulses) * 1e12
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, RESULT_FILE)
    try:
        with open(os.path.join(folder, NETLIST_FILE)) as handle:
            ratio = varactor_ratio(handle.read())
        with open(path) as handle:
            result = figures(parse_table(handle.read()), ratio)
        result["kp_over_ki"] = ratio
    except (OSError, ChargeTableError) as error:
        print(f"pfdcp_post: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
