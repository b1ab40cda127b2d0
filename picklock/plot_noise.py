"""Draws the phase noise plot (doc/plots/phase_noise_ss.png) from a model bench run folder.

Usage: python3 -m picklock.plot_noise RUN_FOLDER OUTPUT.png
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from picklock.model.bench import SPECTRUM_FILE
from picklock.plot_vco import source

LABELS = {"vco": "VCO devices", "ai_bias": "active-inductor bias", "pumps": "pumps",
          "rp": "Rp", "bias": "bias (vcm, icp)"}
BAND = (10e3, 25e6)


def read_spectrum(folder):
    """Spectra and jitter of a model bench run, checked for every curve that the plot draws."""
    with open(Path(folder) / SPECTRUM_FILE) as handle:
        spectrum = json.load(handle)
    try:
        frequency = np.array(spectrum["spectra"]["frequency_hz"], dtype=float)
        curves = {name: np.array(spectrum["spectra"]["l_dbc_hz"][name], dtype=float)
                  for name in (*LABELS, "total")}
        free_running = np.array(spectrum["spectra"]["free_running_vco_dbc_hz"], dtype=float)
        jitter = {name: float(spectrum["by_source"][name]) for name in LABELS}
        total, corner = float(spectrum["rj_rms_ps"]), str(spectrum["corner"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"{SPECTRUM_FILE} lacks {error}") from error
    for curve in (*curves.values(), free_running):
        if curve.shape != frequency.shape or not np.all(np.isfinite(curve)):
            raise ValueError(f"{SPECTRUM_FILE} holds a curve that does not match its frequencies")
    if frequency.size < 2 or not np.all(np.diff(frequency) > 0):
        raise ValueError(f"{SPECTRUM_FILE} frequencies do not rise")
    return dict(frequency=frequency, curves=curves, free_running=free_running, jitter=jitter,
                total=total, corner=corner)


def plot(spectrum, output, label):
    frequency, curves = spectrum["frequency"], spectrum["curves"]
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for name, text in LABELS.items():
        axes.semilogx(frequency, curves[name], linewidth=1.0, label=f"{text}, {spectrum['jitter'][name]:.2f} ps")
    axes.semilogx(frequency, curves["total"], "k", linewidth=1.8, label=f"total, {spectrum['total']:.2f} ps rms")
    axes.semilogx(frequency, spectrum["free_running"], "k:", linewidth=1.0, label="VCO free-running")
    axes.axvspan(*BAND, color="0.9", zorder=0)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(curves["total"].min() - 40, -190), spectrum["free_running"].max() + 10)
    axes.set_xlabel("offset from 1000 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {spectrum['corner']}, model estimate on the {label} "
                   "(integrated 10 kHz to 25 MHz)", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        label = source(argv[1])
        spectrum = read_spectrum(argv[1])
    except (OSError, ValueError) as error:
        print(f"plot_noise: no model run to draw in {argv[1]}: {error}", file=sys.stderr)
        return 1
    plot(spectrum, argv[2], label)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
