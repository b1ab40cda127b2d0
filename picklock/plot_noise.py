import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LABELS = {"vco": "VCO devices", "ai_bias": "active-inductor bias", "pumps": "pumps",
          "rp": "Rp", "bias": "bias (vcm, icp)"}


def main(spectrum_path, output):
    with open(spectrum_path) as handle:
        spectrum = json.load(handle)
    frequency = np.array(spectrum["spectra"]["frequency_hz"])
    curves = spectrum["spectra"]["l_dbc_hz"]
    jitter = spectrum["by_source"]

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=90)
    for name, label in LABELS.items():
        axes.semilogx(frequency, curves[name], linewidth=1.0, label=f"{label}, {jitter[name]:.2f} ps")
    axes.semilogx(frequency, curves["total"], "k", linewidth=1.8,
                  label=f"total, {spectrum['rj_rms_ps']:.2f} ps rms")
    axes.semilogx(frequency, spectrum["spectra"]["free_running_vco_dbc_hz"], "k:", linewidth=1.0,
                  label="VCO free-running")
    axes.axvspan(10e3, 25e6, color="0.9", zorder=0)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_ylim(max(min(curves["total"]) - 40, -190), max(spectrum["spectra"]["free_running_vco_dbc_hz"]) + 10)
    axes.set_xlabel("offset from 1000 MHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise at {spectrum['corner']}, model estimate (integrated 10 kHz to 25 MHz)",
                   fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m picklock.plot_noise SPECTRUM.json OUTPUT.png")
    main(sys.argv[1], sys.argv[2])
