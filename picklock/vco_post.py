import csv
import os
import sys

RUNS_FILE = "vco_freq.txt"
TABLE_FILE = "vco_bands.csv"
BANDS = 64
POINTS = ("lo", "hi", "mid", "kplo", "kphi")
GAIN_BANDS = (0, 8, 16, 24, 32, 40, 48, 56, 63)


class MeasurementError(Exception):
    pass


def read_runs(path):
    """Return {(band, point): (vint, vprop, f_mhz, p_mw)} from the deck's run file."""
    runs = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.strip()
            if not text or text.startswith("*"):
                continue
            fields = text.split()
            if len(fields) != 6 or fields[1] not in POINTS:
                raise MeasurementError(f"{path}:{number}: cannot parse {text!r}")
            try:
                band = int(fields[0])
                vint, vprop, f_mhz, p_mw = (float(x) for x in fields[2:])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: cannot parse {text!r}")
            if not 0 <= band < BANDS or not f_mhz > 0:
                raise MeasurementError(f"{path}:{number}: out of range {text!r}")
            key = (band, fields[1])
            if key in runs:
                raise MeasurementError(f"{path}:{number}: band {band} at {fields[1]} twice")
            runs[key] = (vint, vprop, f_mhz, p_mw)
    if not runs:
        raise MeasurementError(f"{path}: no runs")
    return runs


def run(runs, band, point):
    if (band, point) not in runs:
        raise MeasurementError(f"no run of band {band} at {point}")
    return runs[(band, point)]


def frequency(runs, band, point):
    return run(runs, band, point)[2]


def taps(runs):
    """Return the low, middle and high tap and vcm that the runs were made at."""
    def single(values, name):
        values = set(round(v, 4) for v in values)
        if len(values) != 1:
            raise MeasurementError(f"{name} differs between runs: {sorted(values)}")
        return values.pop()

    def column(point, index):
        return [value[index] for (band, p), value in runs.items() if p == point]

    vcm = single(column("lo", 1) + column("hi", 1) + column("mid", 1), "vcm")
    return single(column("lo", 0), "low tap"), single(column("mid", 0), "middle tap"), \
        single(column("hi", 0), "high tap"), vcm


def band_table(runs):
    """Return [(band, f at the low tap, f at the high tap)] for every band, in MHz."""
    return [(band, frequency(runs, band, "lo"), frequency(runs, band, "hi"))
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


def gains(runs, band, low_tap, high_tap):
    """Return Ki over the window and Kp about vcm at the middle tap, in MHz/V."""
    ki = gain(frequency(runs, band, "lo"), frequency(runs, band, "hi"), low_tap, high_tap)
    below, above = run(runs, band, "kplo"), run(runs, band, "kphi")
    kp = gain(below[2], above[2], below[1], above[1])
    return ki, kp


def figures(runs):
    table = band_table(runs)
    low_tap, _, high_tap, vcm = taps(runs)
    overlap_pct, overlap_band = overlap(table)
    rows = {
        "f_low_mhz": frequency(runs, BANDS - 1, "lo"),
        "f_high_mhz": frequency(runs, 0, "hi"),
        "overlap_min_pct": overlap_pct,
        "overlap_min_band": overlap_band,
        "bank_ratio": frequency(runs, 0, "mid") / frequency(runs, BANDS - 1, "mid"),
        "tune_b0_pct": tuning_pct(table[0][1], table[0][2]),
        "tune_b63_pct": tuning_pct(table[-1][1], table[-1][2]),
        "vtap_lo_v": low_tap,
        "vtap_hi_v": high_tap,
        "vcm_v": vcm,
    }
    ratios = []
    for band in GAIN_BANDS:
        ki, kp = gains(runs, band, low_tap, high_tap)
        if ki <= 0 or kp <= 0:
            raise MeasurementError(f"band {band} tunes the wrong way: Ki {ki:.1f}, Kp {kp:.1f} MHz/V")
        rows[f"ki_b{band}_mhz_per_v"] = ki
        rows[f"kp_b{band}_mhz_per_v"] = kp
        ratios.append(kp / ki)
    rows["kp_over_ki_min"] = min(ratios)
    rows["kp_over_ki_max"] = max(ratios)
    rows["power_b32_mw"] = run(runs, 32, "mid")[3]
    return table, rows


def write_table(path, table):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["band", "f_low_tap_mhz", "f_high_tap_mhz"])
        for band, f_low, f_high in table:
            writer.writerow([band, f"{f_low:.3f}", f"{f_high:.3f}"])


def read_table(path):
    """Return the band table of a run folder's CSV, as band_table gives it."""
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    try:
        table = [(int(r["band"]), float(r["f_low_tap_mhz"]), float(r["f_high_tap_mhz"]))
                 for r in rows]
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}")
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
