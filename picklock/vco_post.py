import csv
import os
import sys

RUNS_FILE = "vco_freq.txt"
TABLE_FILE = "vco_bands.csv"
BANDS = 64
VINT_LOW = 0.5
VINT_MID = 0.9
VINT_HIGH = 1.3
VCM = 0.9
VPROP_LOW = 0.8
VPROP_HIGH = 1.0


class MeasurementError(Exception):
    pass


def read_runs(path):
    """Return {(band, vint, vprop): (f_mhz, p_mw)} from the deck's run file."""
    runs = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            fields = text.split()
            if len(fields) != 5:
                raise MeasurementError(f"{path}:{number}: cannot parse {text!r}")
            try:
                band = int(fields[0])
                vint, vprop, f_mhz, p_mw = (float(x) for x in fields[1:])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: cannot parse {text!r}")
            if not 0 <= band < BANDS or not f_mhz > 0:
                raise MeasurementError(f"{path}:{number}: out of range {text!r}")
            runs[(band, round(vint, 3), round(vprop, 3))] = (f_mhz, p_mw)
    if not runs:
        raise MeasurementError(f"{path}: no runs")
    return runs


def frequency(runs, band, vint, vprop=VCM):
    key = (band, round(vint, 3), round(vprop, 3))
    if key not in runs:
        raise MeasurementError(f"no run at band {band}, vint {vint} V, vprop {vprop} V")
    return runs[key][0]


def band_table(runs):
    """Return [(band, f at vint 0.5 V, f at vint 1.3 V)] for every band, in MHz."""
    return [(band, frequency(runs, band, VINT_LOW), frequency(runs, band, VINT_HIGH))
            for band in range(BANDS)]


def overlap(table):
    """Return the smallest overlap of adjacent bands in % and the band k of its pair.

    Band k + 1 is the slower band, so the pair overlaps by f_high(k+1) - f_low(k),
    taken as a share of f_high(k+1). A gap reads negative.
    """
    worst = None
    for (band, f_low, _), (_, _, f_high_next) in zip(table, table[1:]):
        pct = 100.0 * (f_high_next - f_low) / f_high_next
        if worst is None or pct < worst[0]:
            worst = (pct, band)
    if worst is None:
        raise MeasurementError("fewer than two bands")
    return worst


def tuning_pct(f_low, f_high):
    return 100.0 * (f_high - f_low) / f_low


def gain(f_from, f_to, v_from, v_to):
    """Return the gain in MHz/V between two points."""
    return (f_to - f_from) / (v_to - v_from)


def figures(runs):
    table = band_table(runs)
    overlap_pct, overlap_band = overlap(table)
    rows = {
        "f_low_mhz": frequency(runs, BANDS - 1, VINT_LOW),
        "f_high_mhz": frequency(runs, 0, VINT_HIGH),
        "overlap_min_pct": overlap_pct,
        "overlap_min_band": overlap_band,
        "bank_ratio": frequency(runs, 0, VINT_MID) / frequency(runs, BANDS - 1, VINT_MID),
        "tune_b0_pct": tuning_pct(table[0][1], table[0][2]),
        "tune_b63_pct": tuning_pct(table[-1][1], table[-1][2]),
    }
    for band in (0, 32, BANDS - 1):
        rows[f"ki_b{band}_mhz_per_v"] = gain(
            frequency(runs, band, VINT_LOW), frequency(runs, band, VINT_HIGH), VINT_LOW, VINT_HIGH)
    for band in (0, 32, BANDS - 1):
        rows[f"kp_b{band}_mhz_per_v"] = gain(
            frequency(runs, band, VINT_MID, VPROP_LOW), frequency(runs, band, VINT_MID, VPROP_HIGH),
            VPROP_LOW, VPROP_HIGH)
    rows["f_fastest_mhz"] = frequency(runs, 0, VINT_HIGH, VINT_HIGH)
    key = (32, VINT_MID, VCM)
    if key not in runs:
        raise MeasurementError("no power at band 32")
    rows["power_b32_mw"] = runs[key][1]
    return table, rows


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_vint_0p5_mhz", "f_vint_1p3_mhz"])
        for band, f_low, f_high in table:
            writer.writerow([band, f"{f_low:.3f}", f"{f_high:.3f}"])


def read_table(path):
    """Return the band table of a run folder's CSV, as band_table gives it."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    table = [(int(r["band"]), float(r["f_vint_0p5_mhz"]), float(r["f_vint_1p3_mhz"]))
             for r in rows]
    if [r[0] for r in table] != list(range(BANDS)):
        raise MeasurementError(f"{path}: bands missing or out of order")
    return table


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        runs = read_runs(os.path.join(folder, RUNS_FILE))
        table, rows = figures(runs)
    except (OSError, MeasurementError) as error:
        print(f"vco_post: {error}", file=sys.stderr)
        return 1
    write_table(os.path.join(folder, TABLE_FILE), table)
    for name, value in rows.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
