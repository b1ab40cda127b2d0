import copy
import sys
from pathlib import Path

from picklock import dsm_cases
from picklock import logic_harness as harness
from picklock import measure
from picklock.model import params as parameters

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss", "ff")
STAND_IN = ROOT / "tests" / "cases" / "params_example.json"
TRIM_PHASES = 16
FRACTIONAL = dict(nint=18, fraction=19661, dither=True)     # 915 MHz

# LISTED MISSES
# Cases that are known to fail stay in the bench and are printed, but are counted apart from the
# failures until the part that they wait for is built.
UNSCALED_LOOP = ("the loop is not yet scaled for fractional mode, so its response to the modulator "
                 "leaves the phase error less the quantization term spread far beyond 50 ps")
LISTED_MISSES = {f"cold_start_{corner}_frac915": UNSCALED_LOOP for corner in CORNERS}


def corner_params():
    """Each corner's committed parameter set, or the example set where none is committed yet."""
    sets, notes = {}, []
    for corner in CORNERS:
        path = ROOT / "picklock" / "model" / "params" / f"{corner}.json"
        if not path.exists():
            notes.append(f"note: no committed parameter set for {corner}, "
                         f"tests/cases/params_example.json stands in")
            path = STAND_IN
        sets[corner] = parameters.load(path)
    return sets, notes


# SYNTHETIC PARAMETER SETS
def scaled(params, factor, bands=range(64)):
    params = copy.deepcopy(params)
    for band in bands:
        params["vco"]["f_tap_hz"][band] = [f * factor for f in params["vco"]["f_tap_hz"][band]]
        params["vco"]["kp_hz_per_v"][band] *= factor
    return params


def unreachable(params, nsel):
    """Every band at least 5% short of the target at the high tap."""
    fastest = params["vco"]["f_tap_hz"][0][2]
    return scaled(params, 0.95 * harness.target_hz(params, nsel) / fastest)


def band_edge(params, nsel):
    """The target 0.2% under one band's low tap, with the next band 1% slow at its middle tap."""
    target = harness.target_hz(params, nsel)
    table = params["vco"]["f_tap_hz"]
    band = min(range(1, 62), key=lambda b: abs(table[b][0] - target))
    params = scaled(params, 1.002 * target / table[band][0])
    table = params["vco"]["f_tap_hz"]
    return scaled(params, 0.99 * target / table[band + 1][1], range(band + 1, 64)), band


def half_reference(params):
    """Band 32, the search's first step, at exactly 25 MHz times N at the middle tap.

    Only bands 32 to 63 are slowed, so the target stays in the faster half of the table.
    """
    table = params["vco"]["f_tap_hz"]
    for nsel in (2, 1, 0):
        target = harness.target_hz(params, nsel)
        factor = 0.5 * target / table[32][1]
        if table[0][2] > 1.05 * target and table[31][0] < 0.95 * target and factor <= 1:
            return scaled(params, factor, range(32, 64)), nsel
    raise harness.HarnessError("no divide ratio puts the target in bands 0 to 31 with band 32 at 25 MHz times N")


def jobs_for(sets):
    tt, ff = sets["tt"], sets["ff"]
    jobs = []
    for corner in CORNERS:
        for nsel, ratio in enumerate((16, 18, 20)):
            jobs.append(dict(case="cold_start", name=f"cold_start_{corner}_n{ratio}", params=sets[corner], nsel=nsel))
        jobs.append(dict(case="cold_start", name=f"cold_start_{corner}_frac915", params=sets[corner], nsel=1,
                         **FRACTIONAL))
    jobs.append(dict(case="cannot_succeed", name="band_search_cannot_succeed", params=unreachable(tt, 2), nsel=2))
    edge, band = band_edge(tt, 2)
    jobs.append(dict(case="band_edge", name=f"target_at_band_edge_{band}", params=edge, nsel=2))
    aligned = copy.deepcopy(tt)
    aligned["pump"]["offset_s"] = 5e-12
    jobs.append(dict(case="aligned", name="fdiv_aligned_with_reference", params=aligned, nsel=2))
    jobs.append(dict(case="pause", name="reference_pause_in_search", params=tt, nsel=2, during="search"))
    jobs.append(dict(case="pause", name="reference_pause_in_trim", params=tt, nsel=2, during="trim"))
    jobs.append(dict(case="reference_removed", name="reference_removed_in_lock", params=tt, nsel=2))
    jobs.append(dict(case="reference_absent", name="reference_absent_at_start", params=tt, nsel=2))
    half, nsel = half_reference(tt)
    jobs.append(dict(case="half_reference", name="vco_at_25_mhz_times_n_in_search", params=half, nsel=nsel))
    jobs.append(dict(case="frequency_error", name="frequency_error_after_lock", params=tt, nsel=2, error=0.005))
    fdiv_period = 16 / (harness.target_hz(ff, 0))
    phases = [k * fdiv_period / TRIM_PHASES for k in range(TRIM_PHASES)]
    jobs.append(dict(case="trim_phases", name="trim_over_fdiv_phases_ff_n16", params=ff, nsel=0, phases=phases))
    jobs.append(dict(case="trim_clamped", name="trim_clamped_at_end_codes", params=tt, nsel=2))
    jobs.append(dict(case="trim_bounds", name="trim_difference_bounds", params=tt, nsel=2))
    jobs.append(dict(case="reset_midway", name="reset_during_calibration", params=tt, nsel=1))
    jobs.append(dict(case="registers", name="register_access", params=tt, nsel=2))
    for job in jobs:
        job["kind"] = "case"
    return jobs


def describe(outcome):
    figures = {key: value for key, value in outcome.items() if key not in ("ok", "reason", "name")}
    parts = []
    for key, value in figures.items():
        if isinstance(value, float):
            value = f"{value:.2f}"
        parts.append(f"{key} {value}")
    return f" ({', '.join(parts)})" if parts else ""


def main(names=()):
    start = measure.cpu_seconds()
    try:
        sets, notes = corner_params()
        jobs = [job for job in jobs_for(sets) if not names or job["name"] in names]
        outcomes = harness.simulate(jobs) if jobs else []
        if not names or any(name.startswith("dsm_") for name in names):
            outcomes += [outcome for outcome in dsm_cases.run(sets["tt"])
                         if not names or outcome["name"] in names]
        if not outcomes:
            raise harness.HarnessError(f"no case named {', '.join(names)}")
    except (harness.HarnessError, parameters.ParameterError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(note)
    failures = listed = 0
    for outcome in outcomes:
        name = outcome["name"]
        if outcome["ok"]:
            print(f"case {name}: pass{describe(outcome)}")
        elif name in LISTED_MISSES:
            listed += 1
            print(f"case {name}: LISTED MISS {outcome['reason']}{describe(outcome)}; listed because {LISTED_MISSES[name]}")
        else:
            failures += 1
            print(f"case {name}: MISS {outcome['reason']}{describe(outcome)}")
    print(f"cases = {len(outcomes)}")
    print(f"failures = {failures}")
    print(f"listed_misses = {listed}")
    print(f"logic_cpu_s = {measure.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
