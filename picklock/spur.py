import math

import numpy as np

from picklock import measure
from picklock.measure import MeasureError

# Slowest and fastest edge interval accepted against the window's median, as a fraction.
INTERVAL_LIMITS = (0.5, 1.5)
FLOOR_DBC = -300.0


def window_edges(edges, start, count):
    """The first count edges at or after start, refused if one is missing or out of order."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or not np.all(np.isfinite(edges)):
        raise MeasureError("edge times are not a finite list")
    later = edges[edges >= start]
    if later.size < count:
        raise MeasureError(f"{later.size} edges after {start:g} s, {count} needed")
    window = later[:count]
    intervals = np.diff(window)
    median = np.median(intervals)
    if median <= 0 or np.any(intervals < INTERVAL_LIMITS[0] * median) or np.any(intervals > INTERVAL_LIMITS[1] * median):
        raise MeasureError("an edge is missing, doubled or out of order in the window")
    return window


def _design(edges, modulation_hz=None):
    index = np.arange(edges.size, dtype=float)
    columns = [np.ones_like(index), index - index.mean()]
    if modulation_hz is not None:
        slope = np.polyfit(index, edges, 1)[0]
        phase = 2 * np.pi * modulation_hz * slope * index
        columns += [np.cos(phase), np.sin(phase)]
    return np.column_stack(columns)


def _fit(edges, modulation_hz=None):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 8 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise MeasureError("fewer than 8 edges, or edges that are not finite and rising")
    design = _design(edges, modulation_hz)
    # Edge times are fitted about the first edge, so that the ps residuals keep their digits.
    relative = edges - edges[0]
    coefficients, *_ = np.linalg.lstsq(design, relative, rcond=None)
    return coefficients, relative - design @ coefficients


def time_interval_error(edges):
    """Each edge less an ideal clock at the window's mean frequency (least squares on the edge index)."""
    _, residual = _fit(edges)
    return residual


def tie_peak_to_peak(edges):
    return float(np.ptp(time_interval_error(edges)))


def spur_dbc(edges, modulation_hz):
    """Sideband of the phase modulation at modulation_hz, in dB below the carrier.

    A modulation of A rad moves the edges by A/(2 pi f) and gives sidebands of 20 log10(A/2).
    The line, the tone and the mean frequency are fitted together, so a slow drift across
    the window leaks little into the tone.
    """
    coefficients, _ = _fit(edges, modulation_hz)
    period = coefficients[1]
    if period <= 0:
        raise MeasureError("the edges do not advance")
    amplitude = 2 * np.pi * math.hypot(coefficients[2], coefficients[3]) / period
    # A perfect clock prints the floor, not minus infinity.
    return max(20 * math.log10(amplitude / 2) if amplitude > 0 else FLOOR_DBC, FLOOR_DBC)


def clock_figures(edges, start, cycles, ratio, reference_period):
    """TIE and reference spur of the rising clock edges over cycles reference periods from start."""
    count = cycles * ratio
    window = window_edges(edges, start, count)
    span = window[-1] - window[0]
    expected = (count - 1) * reference_period / ratio
    if abs(span - expected) > 0.5 * reference_period / ratio:
        raise MeasureError(f"{count} edges span {span * 1e9:.3f} ns, {expected * 1e9:.3f} ns expected")
    return {
        "tie_pp_s": tie_peak_to_peak(window),
        "spur_dbc": spur_dbc(window, 1 / reference_period),
        "first_edge_s": float(window[0]),
        "last_edge_s": float(window[-1]),
    }


def record_figures(path, name, threshold, start, cycles, ratio, reference_period):
    """clock_figures of one column of an ngspice wrdata record."""
    time_axis, (wave,) = measure.read_wrdata(path, [name])
    edges = measure.rising_edges(time_axis, wave, threshold)
    return clock_figures(edges, start, cycles, ratio, reference_period)
