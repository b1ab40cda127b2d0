import json
from pathlib import Path

import pytest

from picklock import logic_bench
from picklock.logic_harness import HarnessError, lock_time, trim_code

CASES = Path(__file__).parent / "cases"
PERIOD = 20e-9


def record(errors, start=1e-6):
    return [start + k * PERIOD for k in range(len(errors))], errors


def test_lock_time_of_a_known_decay():
    # 1 ns decaying by 0.8 a cycle onto 30 ps: 1 ns * 0.8**k falls under 50 ps at k = 14
    times, errors = record([30e-12 + 1e-9 * 0.8 ** k for k in range(200)])
    assert lock_time(times, errors, 0.0) == pytest.approx(1e-6 + 14 * PERIOD)
    assert lock_time(times, errors, 0.5e-6) == pytest.approx(0.5e-6 + 14 * PERIOD)


def test_lock_time_takes_the_last_excursion():
    errors = [0.0] * 100 + [80e-12, -60e-12] + [0.0] * 100
    times, errors = record(errors)
    assert lock_time(times, errors, 0.0) == pytest.approx(1e-6 + 102 * PERIOD)


def test_lock_time_of_either_sign():
    lagging = record([200e-12 * 0.5 ** k for k in range(100)])
    leading = record([-200e-12 * 0.5 ** k for k in range(100)])
    assert lock_time(*lagging, 0.0) == lock_time(*leading, 0.0) == pytest.approx(1e-6 + 2 * PERIOD)


def test_error_that_never_settles_fails():
    times, errors = record([100e-12 * (-1) ** k for k in range(200)])
    with pytest.raises(HarnessError, match="not settled"):
        lock_time(times, errors, 0.0)

    drifting = record([k * 1e-12 for k in range(200)])
    with pytest.raises(HarnessError, match="not settled"):
        lock_time(*drifting, 0.0)


def test_short_or_garbled_record_fails():
    with pytest.raises(HarnessError):
        lock_time(*record([0.0] * 10), 0.0)
    times, errors = record([0.0] * 100)
    with pytest.raises(HarnessError):
        lock_time(times[:-1], errors, 0.0)
    errors[40] = float("nan")
    with pytest.raises(HarnessError):
        lock_time(times, errors, 0.0)
    with pytest.raises(HarnessError):
        lock_time(list(reversed(times)), [0.0] * 100, 0.0)


def test_trim_rule_and_its_clamps():
    assert trim_code(244, 269, 772) == 23       # 31 * 25 = 775 >= 772, 30 * 25 = 750 is not
    assert trim_code(230, 330, 772) == 0        # D = 100 needs no added current
    assert trim_code(250, 256, 772) == 31       # D = 6 asks for more than the top code
    assert trim_code(269, 244, 772) == 31       # a negative difference clamps high as well


@pytest.fixture
def params():
    return json.loads((CASES / "params_example.json").read_text())


def test_unreachable_set_misses_the_target_at_every_band(params):
    unreachable = logic_bench.unreachable(params, 2)
    assert max(max(row) for row in unreachable["vco"]["f_tap_hz"]) == pytest.approx(0.95e9)


def test_band_edge_set_puts_the_target_just_under_one_band(params):
    edge, band = logic_bench.band_edge(params, 2)
    table = edge["vco"]["f_tap_hz"]
    assert table[band][0] == pytest.approx(1.002e9)
    assert table[band + 1][1] == pytest.approx(0.99e9)
    assert table[band + 1][2] > table[band][0]
    assert all(table[b][1] > table[b + 1][1] for b in range(63))


def test_half_reference_set_runs_band_32_at_25_mhz_times_n(params):
    half, nsel = logic_bench.half_reference(params)
    assert half["vco"]["f_tap_hz"][32][1] == pytest.approx(25e6 * (16, 18, 20)[nsel])


def test_expected_count_and_window_check(params):
    from picklock.logic_cases import expected_count, window_misses

    # band 15 of the example runs 951.46 MHz at the low tap: 951.46 / 20 * 5.12 us = 243.6 edges
    assert expected_count(params, 2, 15, 0) == pytest.approx(243.57, abs=0.01)
    good = dict(band=15, moved=False, count_low=244, count_high=269, iptrim=23, trim_k=772)
    assert window_misses(params, 2, good) == []
    assert any("band 18 spans" in miss for miss in window_misses(params, 2, dict(good, band=18)))
    assert any("count_high" in miss for miss in window_misses(params, 2, dict(good, count_high=265)))
    assert any("iptrim" in miss for miss in window_misses(params, 2, dict(good, iptrim=22)))


# FRACTIONAL MODE
def test_less_quantization_takes_each_edge_its_own_term():
    from picklock.logic_harness import less_quantization

    vco = PERIOD / 18.5
    periods = [(1e-6, 18), (1e-6 + 18 * vco, 19), (1e-6 + 37 * vco, 18), (1e-6 + 55 * vco, 19)]
    record = [(rise - 40e-12, 40e-12) for rise, _ in periods]
    corrected = less_quantization(record, periods, 18.5, PERIOD)
    assert corrected == pytest.approx([40e-12, 40e-12 + 0.5 * vco, 40e-12, 40e-12 + 0.5 * vco], abs=1e-18)
    assert less_quantization(record[1:2], periods, 18.5, PERIOD) == pytest.approx([40e-12 + 0.5 * vco], abs=1e-18)


def test_an_edge_late_by_its_long_modulus_alone_reads_zero():
    from picklock.logic_harness import less_quantization

    vco = PERIOD / 18.25
    lengths = [19, 19, 18, 17]
    rises = [2e-6 + sum(lengths[:k]) * vco for k in range(4)]
    references = [2e-6 + k * PERIOD for k in range(4)]
    record = [(reference, rise - reference) for reference, rise in zip(references, rises)]
    assert 0 < record[1][1] < record[2][1]
    assert less_quantization(record, list(zip(rises, lengths)), 18.25, PERIOD) == pytest.approx([0.0] * 4, abs=1e-18)


def test_less_quantization_fails_on_a_missing_edge_or_a_garbled_log():
    from picklock.logic_harness import less_quantization

    periods = [(1e-6, 18), (1.02e-6, 19)]
    with pytest.raises(HarnessError, match="no logged divider edge"):
        less_quantization([(1.01e-6, 0.0)], periods, 18.5, PERIOD)
    with pytest.raises(HarnessError):
        less_quantization([(1e-6, 0.0)], [], 18.5, PERIOD)
    with pytest.raises(HarnessError):
        less_quantization([(1e-6, 0.0)], [(1e-6, 18), (1e-6, 19)], 18.5, PERIOD)
    with pytest.raises(HarnessError):
        less_quantization([(1e-6, 0.0)], [(1e-6, 18), (1.02e-6, 40)], 18.5, PERIOD)


@pytest.mark.parametrize("ratio", [None, 18.5])
def test_the_last_phase_errors_match_the_tail_of_the_whole_record(ratio):
    from types import SimpleNamespace

    from picklock.logic_harness import ClosedLoop

    vco = PERIOD / 18.5
    lengths = [18, 19] * 40
    rises = [1e-6 + sum(lengths[:k]) * vco for k in range(len(lengths))]
    references = [1e-6 + k * PERIOD for k in range(len(lengths))]
    model = SimpleNamespace(phase_errors=[(reference, rise - reference) for reference, rise in zip(references, rises)],
                            periods=list(zip(rises, lengths)))
    loop = SimpleNamespace(model=model, pump_time=1e-6 + 3.5 * PERIOD, enable_time=0.5e-6, ratio=ratio,
                           period=PERIOD)
    times, whole = ClosedLoop.phase_record(loop)
    assert len(whole) == 76
    for last in (10, 76, 200):
        assert ClosedLoop.phase_record(loop, last) == (times[-last:], whole[-last:])


def test_fraction_word_and_modulator_ratio():
    from picklock.logic_harness import fraction_word, modulator_ratio

    assert fraction_word(18, 19661) == 0x4CCD0023
    assert fraction_word(16, 0, dither=False) == 0x1
    assert modulator_ratio(18, 19661) == 18 + 19661.5 / 65536
    assert modulator_ratio(18, 19661, dither=False) == 18 + 19661 / 65536
    for nint, fraction in ((15, 0), (20, 0), (18, 65536), (18, -1)):
        with pytest.raises(HarnessError):
            fraction_word(nint, fraction)
