import os
import sys

from picklock import measure

SETTLE_TOLERANCE = 0.005
SETTLE_CYCLES = 5


def startup_figures(path, vdd):
    time_axis, (vco, enable) = measure.read_wrdata(path, ["v(xpll.vco)", "v(en_vco)"])
    enabled = measure.rising_edges(time_axis, enable, vdd / 2)
    if enabled.size != 1:
        raise measure.MeasureError(f"en_vco rises {enabled.size} times, once expected")
    edges = measure.rising_edges(time_axis, vco, vdd / 2)
    edges = edges[edges > enabled[0]]
    if edges.size < 4 * SETTLE_CYCLES:
        raise measure.MeasureError(f"the ring gives {edges.size} edges after en_vco")
    times, frequency = measure.cycle_frequency(edges, SETTLE_CYCLES)
    settle = measure.settling_time(times, frequency, enabled[0], SETTLE_TOLERANCE)
    return {
        "osc_start_ns": (edges[0] - enabled[0]) * 1e9,
        "settle_ns": settle * 1e9,
        "f_final_mhz": frequency[-1] * 1e-6,
    }


def main():
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    folder = os.environ.get("SIGNOFF_DIR", ".")
    figures = startup_figures(os.path.join(folder, "startup.txt"), vdd)
    for name, value in figures.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        print(f"startup measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
