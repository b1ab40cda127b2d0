import os
import subprocess
import sys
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
SWEEP = fracdiv_sequence.sweep()
TABLE = SWEEP + [16, 17, 15, 16, 18, 14]
SHORT = [18, 18, 16, 17, 16, 16, 20, 13]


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
                 skip_pulse=None, skip_vco=None, names=fracdiv_post.NAMES):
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
    }
    grid = np.unique(np.concatenate([times for times, _ in waves.values()] + [[edges[-1] + period]]))
    columns = [grid] + [np.interp(grid, *waves[name]) for name in names]
    np.savetxt(path, np.column_stack(columns), header=" ".join(["time"] + list(names)), comments="")
    return path


def short_run(tmp_path, counts=SHORT, **options):
    path = write_record(tmp_path / "fracdiv_fast.txt", counts, **options)
    return fracdiv_post.run_figures(path, VDD, SHORT, len(SHORT), fastest=True)


def write_pair(folder, fast_options=None, slow_options=None):
    write_record(folder / "fracdiv_fast.txt", TABLE, **(fast_options or {}))
    write_record(folder / "fracdiv_slow.txt", SWEEP, period=SLOW, **(slow_options or {}))


# KNOWN ANSWERS
def test_a_correct_divider_at_both_settings(tmp_path):
    write_pair(tmp_path)
    rows = fracdiv_post.figures(tmp_path, VDD, SWEEP, TABLE)
    assert rows["miscounts"] == 0
    assert rows["counted_periods"] == len(TABLE) - 2 + len(SWEEP) - 2
    for modulus in range(12, 32):
        assert rows[f"high_m{modulus}"] == pytest.approx(high_periods(modulus), abs=1e-6)
    assert rows["high_m12"] == pytest.approx(4, abs=1e-6)
    assert rows["high_m31"] == pytest.approx(11, abs=1e-6)
    assert rows["load_gap_periods"] == pytest.approx(8 - LOAD_LEAD / FAST, abs=1e-6)
    assert rows["setup_ps"] == pytest.approx(150, abs=0.01)
    assert rows["delay_spread_ps"] == pytest.approx(0, abs=0.01)
    assert rows["f_fastest_mhz"] == pytest.approx(1000, rel=1e-4)
    assert rows["f_slowest_mhz"] == pytest.approx(1000 / 3, rel=1e-4)


@pytest.mark.parametrize("change", [1, -1])
@pytest.mark.parametrize("index", [2, 5, 7])
def test_a_period_one_off_is_a_miscount(tmp_path, index, change):
    counts = list(SHORT)
    counts[index] += change
    figures = short_run(tmp_path, counts, read=SHORT)
    assert figures["miscounts"] == 1
    assert figures["periods"] == len(SHORT) - 2


def test_the_start_periods_are_not_counted(tmp_path):
    counts = list(SHORT)
    counts[0] += 1
    counts[1] -= 1
    assert short_run(tmp_path, counts, read=SHORT)["miscounts"] == 0


def test_a_missing_vco_edge_is_a_miscount(tmp_path):
    edge = FIRST_EDGE + sum(SHORT[:3]) + 4
    assert short_run(tmp_path, skip_vco=edge)["miscounts"] == 1


def test_setup_is_positive_when_end2_leads_and_negative_when_it_is_late(tmp_path):
    early = short_run(tmp_path, setups=[SETUP] * len(SHORT))
    late = short_run(tmp_path, setups=[SETUP] * 4 + [-40e-12] + [SETUP] * 3)
    assert 1e12 * early["setup_min"] == pytest.approx(150, abs=0.01)
    assert 1e12 * late["setup_min"] == pytest.approx(-40, abs=0.01)


def test_delay_spread_over_counted_periods_only(tmp_path):
    extras = [MUX_DELAY + 300e-12, MUX_DELAY - 100e-12] + [MUX_DELAY] * 3 + [MUX_DELAY + 35e-12] + [MUX_DELAY] * 2
    figures = short_run(tmp_path, extras=extras)
    assert 1e12 * figures["delay_spread"] == pytest.approx(35, abs=0.01)


def test_delay_is_taken_from_the_launching_edge_across_a_vco_edge(tmp_path):
    # 950 ps against 1030 ps: the later rise comes after the next VCO edge, which moves one
    # VCO edge from the period before it into its own period
    extras = [MUX_DELAY] * 4 + [MUX_DELAY + 80e-12] + [MUX_DELAY] * 3
    figures = short_run(tmp_path, extras=extras)
    assert 1e12 * figures["delay_spread"] == pytest.approx(80, abs=0.01)
    assert figures["miscounts"] == 2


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
    def options(counts, high_20, high_13):
        highs = [high_periods(modulus) for modulus in counts]
        highs[counts.index(20)] = high_20
        highs[counts.index(13)] = high_13
        return {"highs": highs}

    narrow, wide = options(TABLE, 6.5, 6.0), options(TABLE, 9.0, 5.0)
    if lower == "fast":
        write_pair(tmp_path, narrow, options(SWEEP, 9.0, 5.0))
    else:
        write_pair(tmp_path, wide, options(SWEEP, 6.5, 6.0))
    rows = fracdiv_post.figures(tmp_path, VDD, SWEEP, TABLE)
    assert rows["high_m20"] == pytest.approx(6.5, abs=1e-6)
    period = FAST if lower == "fast" else SLOW
    assert rows["load_gap_periods"] == pytest.approx(13 - 6.0 - LOAD_LEAD / period, abs=1e-6)


# FAILURES
def test_a_run_cut_short_fails(tmp_path):
    path = write_record(tmp_path / "f.txt", SHORT[:-1])
    with pytest.raises(measure.MeasureError, match="ends after"):
        fracdiv_post.run_figures(path, VDD, SHORT, len(SHORT))


def test_a_slow_run_short_of_the_sweep_fails(tmp_path):
    write_pair(tmp_path, slow_options={})
    write_record(tmp_path / "fracdiv_slow.txt", SWEEP[:-2], period=SLOW)
    with pytest.raises(measure.MeasureError, match="ends after"):
        fracdiv_post.figures(tmp_path, VDD, SWEEP, TABLE)


def test_a_fast_run_of_the_sweep_alone_fails(tmp_path):
    write_pair(tmp_path)
    write_record(tmp_path / "fracdiv_fast.txt", SWEEP)
    with pytest.raises(measure.MeasureError, match="ends after"):
        fracdiv_post.figures(tmp_path, VDD, SWEEP, TABLE)


def test_a_wrong_modulus_order_fails(tmp_path):
    counts = list(SHORT)
    counts[3], counts[6] = counts[6], counts[3]
    with pytest.raises(measure.MeasureError, match="period 3 runs at modulus 20"):
        short_run(tmp_path, counts)


def test_one_fall_before_the_first_rise_puts_the_table_one_ahead(tmp_path):
    ahead = SHORT[1:] + SHORT[-1:]
    figures = short_run(tmp_path, ahead)
    assert figures["miscounts"] == 0 and figures["periods"] == len(SHORT) - 2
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


def test_a_missing_run_fails(tmp_path):
    write_record(tmp_path / "fracdiv_fast.txt", TABLE)
    with pytest.raises(measure.MeasureError, match="fracdiv_slow"):
        fracdiv_post.figures(tmp_path, VDD, SWEEP, TABLE)


def test_a_garbled_record_fails():
    with pytest.raises(measure.MeasureError, match="cannot read"):
        fracdiv_post.run_figures(CASES / "fracdiv_garbled.txt", VDD, SHORT, len(SHORT))


def test_a_missing_column_fails():
    with pytest.raises(measure.MeasureError, match="xmmd.start"):
        fracdiv_post.run_figures(CASES / "fracdiv_no_start.txt", VDD, SHORT, len(SHORT))


# COMMAND
def run_main(folder, vdd="1.8"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    env.pop("SIGNOFF_VDD", None)
    if vdd is not None:
        env["SIGNOFF_VDD"] = vdd
    return subprocess.run([sys.executable, "-m", "picklock.fracdiv_post"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_main_prints_every_figure_over_the_committed_table(tmp_path):
    write_record(tmp_path / "fracdiv_fast.txt", fracdiv_sequence.moduli())
    write_record(tmp_path / "fracdiv_slow.txt", SWEEP, period=SLOW)
    result = run_main(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = dict(line.split(" = ") for line in result.stdout.splitlines())
    expected = (["miscounts", "counted_periods"] + [f"high_m{modulus}" for modulus in range(12, 32)] +
                ["load_gap_periods", "setup_ps", "delay_spread_ps", "f_fastest_mhz", "f_slowest_mhz"])
    assert list(rows) == expected
    assert rows["miscounts"] == "0"
    assert rows["counted_periods"] == str(len(fracdiv_sequence.moduli()) - 2 + len(SWEEP) - 2)
    assert rows["high_m27"] == "7"            # 27 = 0b11011: 4 + 2 + 1
    assert rows["load_gap_periods"] == "7.2"
    assert rows["setup_ps"] == "150"
    assert float(rows["f_slowest_mhz"]) == pytest.approx(333.3, abs=0.05)


def test_main_fails_without_runs(tmp_path):
    result = run_main(tmp_path)
    assert result.returncode == 1
    assert "miscounts" not in result.stdout
    assert "fracdiv_fast" in result.stderr


def test_main_fails_without_a_supply_voltage(tmp_path):
    write_pair(tmp_path)
    result = run_main(tmp_path, vdd=None)
    assert result.returncode == 1
    assert result.stdout == ""
