from pathlib import Path

import numpy as np
import pytest

from picklock import fracdiv_post, fracdiv_sequence, measure

ROOT = Path(__file__).parent.parent
CASES = ROOT / "tests" / "cases"
VDD = 1.8
FAST = 1e-9
SLOW = 3e-9
RAMP = 20e-12
FIRST_EDGE = 3
CLOCK_DELAY = 300e-12                    # vco to clock
CLOCK_TO_Q = 250e-12                     # clock to xmmd.start
MUX_DELAY = 400e-12                      # xmmd.start to fdiv
SETUP = 150e-12
MODULUS_DELAY = 200e-12                  # fdiv fall to the next modulus
LOAD_LEAD = SETUP + CLOCK_TO_Q + MUX_DELAY  # end2's rise, the load point, before the rise of fdiv
SEQUENCE = fracdiv_sequence.sequence()
SLOW_SEQUENCE = fracdiv_sequence.slow_sequence()
MASH = fracdiv_sequence.mash_moduli()
STARTS = fracdiv_sequence.start_sequence()
FORCED = fracdiv_sequence.forced_sequence()
SHORT = [18, 18, 16, 17, 16, 16, 20, 13]
SPEEDUP = 0.95
RING_EDGE = 10e-12                       # below the records' 12 ps, so the inverter is the slower
EDGE = 0.6 * RAMP                        # 20 to 80% of a linear ramp


def high_periods(modulus):
    bits = [(modulus >> bit) & 1 for bit in range(5)]
    if modulus >= 16:
        return 4 + 4 * bits[2] + 2 * bits[1] + bits[0]
    return 4 + 2 * bits[1] + bits[0]


def trace(initial, transitions):
    """Breakpoints of a wave that starts at initial and ramps to each (time, value) in RAMP."""
    times, values = [0.0], [initial]
    for time, value in transitions:
        times += [time - RAMP / 2, time + RAMP / 2]
        values += [values[-1], value]
    return np.array(times), np.array(values, dtype=float)


def pulses(rises, falls):
    transitions = sorted([(time, VDD) for time in rises] + [(time, 0.0) for time in falls])
    return trace(0.0, transitions)


def write_record(path, counts, read=None, period=FAST, highs=None, setups=None, extras=None,
                 skip_pulse=None, skip_vco=None, enable=None, names=fracdiv_post.NAMES):
    """An ideal ring and divider: fdiv period i lasts counts[i] VCO periods and the modulus
    source shows read[i] from just after the fall of period i - 1."""
    count = len(counts)
    read = list(counts) if read is None else list(read)
    highs = [high_periods(modulus) for modulus in counts] + [4] if highs is None else list(highs) + [4]
    setups = [SETUP] * (count + 1) if setups is None else list(setups) + [SETUP]
    extras = [MUX_DELAY] * (count + 1) if extras is None else list(extras) + [MUX_DELAY]

    launches = FIRST_EDGE + np.concatenate(([0], np.cumsum(counts))).astype(int)
    edges = period * (1 + np.arange(launches[-1] + 8))
    vco_edges = np.delete(edges, skip_vco) if skip_vco is not None else edges
    captures = edges[launches] + CLOCK_DELAY
    starts = captures + CLOCK_TO_Q
    rises = starts + np.array(extras)
    falls = rises + np.array(highs) * period
    kept = [index for index in range(count + 1) if index != skip_pulse]
    changes = [(falls[index] + MODULUS_DELAY, read[index + 1]) for index in range(count - 1)]

    waves = {
        "v(vco)": pulses(vco_edges, vco_edges + period / 2),
        "v(clock)": pulses(edges + CLOCK_DELAY, edges + CLOCK_DELAY + period / 2),
        "v(fdiv)": pulses(rises[kept], falls[kept]),
        "v(modulus)": trace(read[0], changes),
        "v(xmmd.end2)": pulses(captures - np.array(setups), captures + period / 2),
        "v(xmmd.start)": pulses(starts, starts + period),
        "v(frac_en)": trace(VDD, []) if enable is None else trace(0.0, [] if enable == "never" else [(enable, VDD)]),
    }
    grid = np.unique(np.concatenate([times for times, _ in waves.values()] + [[edges[-1] + period]]))
    columns = [grid] + [np.interp(grid, *waves[name]) for name in names]
    np.savetxt(path, np.column_stack(columns), header=" ".join(["time"] + list(names)), comments="")
    return path


def short_run(tmp_path, counts=SHORT, **options):
    path = write_record(tmp_path / "short.txt", counts, **options)
    return fracdiv_post.run_figures(path, VDD, SHORT, len(SHORT), fastest=True)


def write_idle(path, current=-2e-6):
    time = np.linspace(0, 12e-9, 121)
    values = np.where(time < 5.5e-9, 100 * current, current)
    np.savetxt(path, np.column_stack([time, values]), header="time i(vmmd)", comments="")
    return path


def write_runs(folder, changes=None):
    """Records of every run of the bench, each an ideal divider, with options per run."""
    changes = changes or {}
    plan = {"fast": (SEQUENCE, FAST), "slow": (SLOW_SEQUENCE, SLOW), "mash": (MASH, FAST), "stopped": (STARTS, FAST)}
    plan.update({f"phase{phase}": (STARTS, FAST) for phase in range(4)})
    plan["forced"] = (FORCED, FAST)
    records = {}
    for name, (counts, period) in plan.items():
        options = dict(changes.get(name, {}))
        counts = options.pop("counts", counts)
        records[name] = write_record(folder / f"{name}.txt", counts, period=options.pop("period", period), **options)
    shapes = {setting: {"period": period / SPEEDUP, "duty": 0.5, "rise": RING_EDGE, "fall": RING_EDGE,
                        "drive_rise": EDGE, "drive_fall": EDGE}
              for setting, period in (("fast", FAST), ("slow", SLOW))}
    return records, shapes, write_idle(folder / "idle.txt")


def all_figures(folder, changes=None, shape_changes=None):
    records, shapes, idle = write_runs(folder, changes)
    for setting, values in (shape_changes or {}).items():
        shapes[setting].update(values)
    return fracdiv_post.figures(records, shapes, idle, VDD, SPEEDUP)


# KNOWN ANSWERS
def test_a_correct_divider_over_every_run(tmp_path):
    rows = all_figures(tmp_path)
    assert rows["miscounts"] == 0
    assert rows["start_miscounts"] == 0
    assert rows["forced_recovery_periods"] == 0
    assert rows["counted_periods"] == len(SEQUENCE) + len(SLOW_SEQUENCE) + len(MASH) + 5 * len(STARTS) + len(FORCED)
    for modulus in range(12, 32):
        assert rows[f"high_m{modulus}"] == pytest.approx(high_periods(modulus), abs=1e-6)
    assert rows["high_m12"] == pytest.approx(4, abs=1e-6)
    assert rows["high_m31"] == pytest.approx(11, abs=1e-6)
    assert rows["load_gap_periods"] == pytest.approx(8 - LOAD_LEAD / FAST, abs=1e-6)
    assert rows["setup_ps"] == pytest.approx(150, abs=0.01)
    assert rows["delay_spread_ps"] == pytest.approx(0, abs=0.01)
    assert rows["f_fastest_mhz"] == pytest.approx(950, rel=1e-6)
    assert rows["f_slowest_mhz"] == pytest.approx(950 / 3, rel=1e-6)
    assert rows["drive_edge_ratio_min"] == pytest.approx(EDGE / RING_EDGE, rel=1e-3)
    assert rows["idle_current_ua"] == pytest.approx(2.0, rel=1e-6)
    assert rows["drive_duty_error_pct"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("change", [1, -1])
@pytest.mark.parametrize("index", [0, 2, 5, 7])
def test_a_period_one_off_is_a_miscount(tmp_path, index, change):
    counts = list(SHORT)
    counts[index] += change
    figures = short_run(tmp_path, counts, read=SHORT)
    assert figures["miscounts"] == 1
    assert figures["periods"] == len(SHORT)


@pytest.mark.parametrize("run", ["stopped", "phase2"])
def test_a_first_period_one_off_after_a_start_is_a_miscount(tmp_path, run):
    counts = list(STARTS)
    counts[0] += 1
    rows = all_figures(tmp_path, {run: {"counts": counts, "read": STARTS}})
    assert rows["start_miscounts"] == 1
    assert rows["miscounts"] == 1


def test_a_missing_vco_edge_is_a_miscount(tmp_path):
    edge = FIRST_EDGE + sum(SHORT[:3]) + 4
    assert short_run(tmp_path, skip_vco=edge)["miscounts"] == 1


def test_setup_is_positive_when_end2_leads_and_negative_when_it_is_late(tmp_path):
    early = short_run(tmp_path, setups=[SETUP] * len(SHORT))
    late = short_run(tmp_path, setups=[SETUP] * 4 + [-40e-12] + [SETUP] * 3)
    assert 1e12 * early["setup_min"] == pytest.approx(150, abs=0.01)
    assert 1e12 * late["setup_min"] == pytest.approx(-40, abs=0.01)


def test_delay_spread_over_counted_periods_only(tmp_path):
    extras = [MUX_DELAY + 300e-12] + [MUX_DELAY] * 4 + [MUX_DELAY + 35e-12] + [MUX_DELAY] * 2
    figures = short_run(tmp_path, extras=extras)
    assert 1e12 * figures["delay_spread"] == pytest.approx(35, abs=0.01)


def test_delay_is_taken_from_the_launching_edge_across_a_vco_edge(tmp_path):
    # 950 ps against 1030 ps: the later rise comes after the next VCO edge, which moves one
    # VCO edge from the period before it into its own period
    extras = [MUX_DELAY] * 4 + [MUX_DELAY + 80e-12] + [MUX_DELAY] * 3
    figures = short_run(tmp_path, extras=extras)
    assert 1e12 * figures["delay_spread"] == pytest.approx(80, abs=0.01)
    assert figures["miscounts"] == 2


def test_delay_and_setup_come_from_the_modulator_run(tmp_path):
    setups = [SETUP] * len(MASH)
    setups[5] = 90e-12
    rows = all_figures(tmp_path, {"mash": {"setups": setups}, "fast": {"setups": [60e-12] * len(SEQUENCE)}})
    assert rows["setup_ps"] == pytest.approx(90, abs=0.01)


# TAP SHAPE
def clock_record(path, period=1e-9, duty=0.4, rise=100e-12, fall=50e-12, cycles=12):
    times, values = [0.0], [0.0]
    for cycle in range(cycles):
        start = (cycle + 1) * period
        times += [start, start + rise, start + duty * period, start + duty * period + fall]
        values += [0.0, VDD, VDD, 0.0]
    times.append((cycles + 1.5) * period)
    values.append(0.0)
    np.savetxt(path, np.column_stack([times, values]), header="time v(vco)", comments="")
    return path


def test_tap_shape_of_a_known_clock(tmp_path):
    shape = fracdiv_post.tap_shape(clock_record(tmp_path / "clock.txt"), VDD)
    assert shape["period"] == pytest.approx(1e-9, rel=1e-9)
    assert shape["duty"] == pytest.approx(0.4 + (50e-12 - 100e-12) / 2 / 1e-9, rel=1e-9)
    assert shape["rise"] == pytest.approx(60e-12, rel=1e-6)
    assert shape["fall"] == pytest.approx(30e-12, rel=1e-6)


def test_tap_shape_of_too_short_a_clock_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="rises only"):
        fracdiv_post.tap_shape(clock_record(tmp_path / "clock.txt", cycles=4), VDD)


# WORST VALUES
@pytest.mark.parametrize("order", [(4.0, 5.5), (5.5, 4.0)])
def test_least_high_and_gap_in_either_order(tmp_path, order):
    highs = [high_periods(modulus) for modulus in SHORT]
    highs[4], highs[5] = order
    highs[7] = 2                         # modulus 13 leaves a gap of 11, so 16 - 5.5 is the least
    figures = short_run(tmp_path, highs=highs)
    assert figures["high"][16] == pytest.approx(4.0, abs=1e-6)
    assert figures["gap_min"] == pytest.approx(16 - 5.5 - LOAD_LEAD / FAST, abs=1e-6)


@pytest.mark.parametrize("order", [(150e-12, 90e-12), (90e-12, 150e-12)])
def test_least_setup_in_either_order(tmp_path, order):
    setups = [SETUP] * len(SHORT)
    setups[3], setups[6] = order
    assert 1e12 * short_run(tmp_path, setups=setups)["setup_min"] == pytest.approx(90, abs=0.01)


@pytest.mark.parametrize("lower", ["fast", "slow"])
def test_least_high_and_gap_over_both_settings(tmp_path, lower):
    def highs(counts, high_20, high_13):
        values = [high_periods(modulus) for modulus in counts]
        values[counts.index(20)] = high_20
        values[counts.index(13)] = high_13
        return {"highs": values}

    narrow = (6.5, 6.0)
    wide = (9.0, 5.0)
    changes = {"fast": highs(SEQUENCE, *(narrow if lower == "fast" else wide)),
               "slow": highs(SLOW_SEQUENCE, *(wide if lower == "fast" else narrow))}
    rows = all_figures(tmp_path, changes)
    assert rows["high_m20"] == pytest.approx(6.5, abs=1e-6)
    period = FAST if lower == "fast" else SLOW
    assert rows["load_gap_periods"] == pytest.approx(13 - 6.0 - LOAD_LEAD / period, abs=1e-6)


@pytest.mark.parametrize("setting", ["fast", "slow"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_the_slower_edge_ratio_in_either_setting(tmp_path, setting, edge):
    rows = all_figures(tmp_path, shape_changes={setting: {edge: EDGE / 1.1}})
    assert rows["drive_edge_ratio_min"] == pytest.approx(1.1, rel=1e-3)


# FAILURES
def test_an_inverter_faster_than_the_ring_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="faster than the ring"):
        all_figures(tmp_path, shape_changes={"slow": {"fall": 2 * EDGE}})


@pytest.mark.parametrize("setting", ["fast", "slow"])
def test_a_trim_edge_faster_than_the_ring_fails(tmp_path, setting):
    with pytest.raises(measure.MeasureError, match="faster than the ring"):
        all_figures(tmp_path, shape_changes={setting: {"drive_rise": 0.9 * RING_EDGE}})


@pytest.mark.parametrize("setting", ["fast", "slow"])
def test_the_larger_duty_error_of_either_setting(tmp_path, setting):
    rows = all_figures(tmp_path, shape_changes={setting: {"duty": 0.506}})
    assert rows["drive_duty_error_pct"] == pytest.approx(0.6, rel=1e-3)


@pytest.mark.parametrize("duty", [0.488, 0.512])
def test_an_inverter_off_the_ring_duty_cycle_fails(tmp_path, duty):
    with pytest.raises(measure.MeasureError, match="1.20 points off"):
        all_figures(tmp_path, shape_changes={"fast": {"duty": duty}})


def test_an_inverter_off_the_shorter_period_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="not 0.95"):
        all_figures(tmp_path, shape_changes={"fast": {"period": FAST}})


def test_a_run_cut_short_fails(tmp_path):
    path = write_record(tmp_path / "f.txt", SHORT[:-1])
    with pytest.raises(measure.MeasureError, match="ends after"):
        fracdiv_post.run_figures(path, VDD, SHORT, len(SHORT))


def test_a_slow_run_short_of_its_sequence_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="ends after"):
        all_figures(tmp_path, {"slow": {"counts": SLOW_SEQUENCE[:-2]}})


def test_a_fast_run_of_the_slow_sequence_alone_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="ends after"):
        all_figures(tmp_path, {"fast": {"counts": SLOW_SEQUENCE}})


def test_a_modulator_run_short_of_16_cycles_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="ends after"):
        all_figures(tmp_path, {"mash": {"counts": MASH[:15]}})


def test_a_wrong_modulus_order_fails(tmp_path):
    counts = list(SHORT)
    counts[3], counts[6] = counts[6], counts[3]
    with pytest.raises(measure.MeasureError, match="period 3 runs at modulus 20"):
        short_run(tmp_path, counts)


def test_one_fall_before_the_first_rise_puts_the_table_one_ahead(tmp_path):
    ahead = SHORT[1:] + SHORT[-1:]
    figures = short_run(tmp_path, ahead)
    assert figures["miscounts"] == 0 and figures["periods"] == len(SHORT)
    assert figures["high"][20] == pytest.approx(8, abs=1e-6)


def test_a_table_two_ahead_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="the table holds"):
        short_run(tmp_path, SHORT[2:] + SHORT[-1:] * 2)


def test_a_load_point_after_the_rise_of_fdiv_fails(tmp_path):
    setups = [SETUP] * 4 + [-(CLOCK_TO_Q + MUX_DELAY + 50e-12)] + [SETUP] * 3
    with pytest.raises(measure.MeasureError, match="end2 rises 0 times"):
        short_run(tmp_path, setups=setups)


def test_a_stuck_counter_fails(tmp_path):
    counts = SHORT[:3] + [SHORT[2]] * (len(SHORT) - 3)
    with pytest.raises(measure.MeasureError, match="the table holds"):
        short_run(tmp_path, counts)


def test_a_missing_fdiv_pulse_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        short_run(tmp_path, skip_pulse=4)


@pytest.mark.parametrize("value", [16.3, 15.85, 11.0, 32.0])
def test_a_modulus_off_the_integers_from_12_to_31_fails(tmp_path, value):
    read = list(SHORT)
    read[5] = value
    with pytest.raises(measure.MeasureError, match="modulus reads"):
        short_run(tmp_path, read=read)


@pytest.mark.parametrize("run", ["slow", "mash", "stopped"])
def test_a_missing_run_fails(tmp_path, run):
    records, shapes, idle = write_runs(tmp_path)
    del records[run]
    with pytest.raises(measure.MeasureError, match=run):
        fracdiv_post.figures(records, shapes, idle, VDD, SPEEDUP)


def test_an_idle_run_short_of_its_window_fails(tmp_path):
    path = tmp_path / "idle.txt"
    time = np.linspace(0, 3e-9, 31)
    np.savetxt(path, np.column_stack([time, -1e-6 * np.ones_like(time)]), header="time i(vmmd)", comments="")
    with pytest.raises(measure.MeasureError, match="does not cover"):
        fracdiv_post.idle_current(path)


def test_a_garbled_record_fails():
    with pytest.raises(measure.MeasureError, match="cannot read"):
        fracdiv_post.run_figures(CASES / "fracdiv_garbled.txt", VDD, SHORT, len(SHORT))


def test_a_missing_column_fails():
    with pytest.raises(measure.MeasureError, match="xmmd.start"):
        fracdiv_post.run_figures(CASES / "fracdiv_no_start.txt", VDD, SHORT, len(SHORT))


# START RUNS ALONE
def test_start_figures_count_every_start_run(tmp_path):
    records, _, _ = write_runs(tmp_path)
    counts = list(STARTS)
    counts[1] -= 1
    records["phase3"] = write_record(tmp_path / "late.txt", counts, read=STARTS)
    starts = {name: records[name] for name in fracdiv_post.START_RUNS}
    starts["forced"] = records["forced"]
    rows = fracdiv_post.start_figures(starts, VDD)
    assert rows == {"start_miscounts": 1, "start_runs": 6, "start_counted_periods": 5 * len(STARTS) + len(FORCED),
                    "forced_recovery_periods": 0}


def test_start_figures_without_a_phase_fail(tmp_path):
    records, _, _ = write_runs(tmp_path)
    starts = {name: records[name] for name in fracdiv_post.START_RUNS + ("forced",) if name != "phase1"}
    with pytest.raises(measure.MeasureError, match="phase1"):
        fracdiv_post.start_figures(starts, VDD)


# FORCED STATE
@pytest.mark.parametrize("wrong, recovery, miscounts", [((0,), 1, 0), ((0, 1), 2, 0), ((0, 1, 2), 3, 1),
                                                         ((1,), 0, 1), ((0, 3), 1, 1), ((4, 0), 1, 1)])
def test_forced_recovery_and_the_miscounts_after_it(tmp_path, wrong, recovery, miscounts):
    counts = list(FORCED)
    for index in wrong:
        counts[index] -= 1
    path = write_record(tmp_path / "forced.txt", counts, read=FORCED)
    figures = fracdiv_post.forced_figures(path, VDD, SEQUENCE, len(FORCED))
    assert figures == {"recovery": recovery, "miscounts": miscounts, "periods": len(FORCED)}


def test_a_forced_miscount_past_two_periods_is_a_miscount_of_the_row(tmp_path):
    counts = list(FORCED)
    counts[0] += 1
    counts[2] += 1
    rows = all_figures(tmp_path, {"forced": {"counts": counts, "read": FORCED}})
    assert rows["forced_recovery_periods"] == 1
    assert rows["miscounts"] == 1


# MODE SWITCH
def test_a_rise_before_frac_en_rises_is_no_period(tmp_path):
    # the first pulse stands for the integer divider's, passed by the mux before frac_en rises
    counts = [9] + list(SHORT)
    path = write_record(tmp_path / "switch.txt", counts, read=[SHORT[0]] + list(SHORT),
                        enable=(FIRST_EDGE + 5) * FAST)
    figures = fracdiv_post.run_figures(path, VDD, SHORT, len(SHORT), fastest=True)
    assert figures["miscounts"] == 0
    assert figures["periods"] == len(SHORT)


def test_the_same_record_counted_from_its_first_rise_miscounts(tmp_path):
    counts = [9] + list(SHORT)
    path = write_record(tmp_path / "switch.txt", counts, read=[SHORT[0]] + list(SHORT))
    with pytest.raises(measure.MeasureError, match="the table holds"):
        fracdiv_post.run_figures(path, VDD, SHORT, len(SHORT))


def test_frac_en_that_never_rises_fails(tmp_path):
    path = write_record(tmp_path / "never.txt", SHORT, enable="never")
    with pytest.raises(measure.MeasureError, match="never rises"):
        fracdiv_post.run_figures(path, VDD, SHORT, len(SHORT))
