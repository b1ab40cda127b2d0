"""Draws the lock transient plot (doc/plots/lock_tt.png) from a loop bench run folder.

Usage: python3 -m picklock.plot_lock RUN_FOLDER OUTPUT.png
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from picklock import measure
from picklock.plot_vco import source


def run_corner(folder):
    """Corner of a signoff run, from the title line of its header."""
    with open(Path(folder) / "header.spice") as handle:
        words = handle.readline().split()
    if len(words) != 2 or words[0] != "*":
        raise ValueError(f"{folder}/header.spice does not begin with its corner")
    return words[1]


def read_run(folder):
    folder = Path(folder)
    cycles = np.loadtxt(folder / "phase_error.txt", ndmin=2)
    if cycles.shape[1] != 3 or cycles.shape[0] < 2 or not np.all(np.isfinite(cycles[:, :2])):
        raise ValueError("phase_error.txt needs time, transistor and model columns")
    if not np.any(np.isfinite(cycles[:, 2])):
        raise ValueError("phase_error.txt holds no model response")
    time_axis, controls = measure.read_wrdata(folder / "loop.txt", ["v(xpll.vint)", "v(xpll.vprop)", "v(xpll.vcm)"])
    step = json.loads((folder / "loop_start.json").read_text())["initial_error_s"]
    return dict(cycles=cycles, time=time_axis, controls=controls, step_s=float(step), corner=run_corner(folder))


def plot(run, output, label):
    cycles, time_axis = run["cycles"], run["time"]
    vint, vprop, vcm = run["controls"]
    keep = slice(None, None, max(1, time_axis.size // 4000))

    figure, (upper, lower) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.6), dpi=100)
    upper.plot(cycles[:, 0] * 1e6, cycles[:, 1] * 1e12, ".-", markersize=3, label=f"transistors, {label}")
    upper.plot(cycles[:, 0] * 1e6, cycles[:, 2] * 1e12, "--", linewidth=0.8, label="event model")
    upper.legend(loc="best", fontsize=8)
    upper.set_ylabel("fdiv less ref_in (ps)")
    upper.set_title(f"Lock after a {abs(run['step_s']) * 1e9:.1f} ns phase step at {run['corner']}, "
                    f"loop bench, {label}", fontsize=9)
    upper.grid(True, alpha=0.3)

    lower.plot(time_axis[keep] * 1e6, vint[keep], label="vint")
    lower.plot(time_axis[keep] * 1e6, vprop[keep], label="vprop", linewidth=0.6)
    lower.plot(time_axis[keep] * 1e6, vcm[keep], "--", label="vcm", linewidth=0.8)
    lower.set_xlabel("time (us)")
    lower.set_ylabel("control (V)")
    lower.legend(loc="best", fontsize=8)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        label = source(argv[1])
        run = read_run(argv[1])
    except (OSError, ValueError, KeyError, measure.MeasureError) as error:
        print(f"plot_lock: no loop run to draw in {argv[1]}: {error}", file=sys.stderr)
        return 1
    plot(run, argv[2], label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
