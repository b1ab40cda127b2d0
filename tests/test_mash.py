import random

import pytest

from picklock import dsm_cases, mash


def undelayed(f, count):
    """The MASH with the second stage's carry taken one cycle early, as the planted fault does."""
    c1, c2, c3 = mash.carries(f, count + 1)
    right = mash.combine(c1, c2, c3)
    return [y - c2[n] + c2[n + 1] for n, y in enumerate(right[:count])]


# REFERENCE MASH
def test_half_gives_a_period_two_first_carry():
    c1, _, _ = mash.carries(32768, 12)
    assert c1 == [0, 1] * 6


def test_half_sequence_by_hand():
    # e1, e2 and e3 all return to 32768 after cycle 4, so cycles 1 to 4 repeat
    assert mash.sequence(32768, 9) == [0, 2, -1, 1, 0, 2, -1, 1, 0]


def test_one_lsb_carries_once_in_two_to_the_sixteen():
    c1, _, _ = mash.carries(1, 3 * mash.MODULUS)
    assert [n for n, carry in enumerate(c1) if carry] == [65535, 131071, 196607]


@pytest.mark.parametrize("f", dsm_cases.MEAN_VALUES)
def test_mean_over_two_windows_is_exactly_f(f):
    seen = [0] * mash.LATENCY + mash.sequence(f, 2 * dsm_cases.WINDOW)
    misses, sums = dsm_cases.mean_misses(seen, f)
    assert misses == []
    assert sum(sums) == 2 * f


def test_range_with_and_without_dither():
    generator = random.Random(7)
    for f in [0, 1, 32767, 32768, 65535] + [generator.randrange(mash.MODULUS) for _ in range(6)]:
        for dither in (False, True):
            y = mash.sequence(f, 20000, dither)
            assert mash.Y_MIN <= min(y) and max(y) <= mash.Y_MAX
    extremes = set(mash.sequence(19661, 1 << 16))
    assert {-3, 4} <= extremes


def test_zero_stays_zero_without_dither_only():
    assert set(mash.sequence(0, 5000)) == {0}
    assert set(mash.sequence(0, 5000, dither=True)) != {0}


# DITHER LFSR
def test_lfsr_from_a_single_bit():
    # The one of seed 1 reaches the top after 22 shifts, and the one it fed back from bit 17
    # after 18 shifts reaches the top 18 shifts later.
    bits = mash.lfsr_bits(60, seed=1)
    assert bits[:22] == [0] * 22
    assert bits[22] == 1
    assert bits[23:40] == [0] * 17
    assert bits[40] == 1


def test_lfsr_is_not_constant_from_the_fixed_seed():
    bits = mash.lfsr_bits(4096)
    assert 1800 < sum(bits) < 2300


def test_lfsr_refuses_a_zero_seed():
    with pytest.raises(mash.MashError):
        mash.lfsr_bits(10, seed=0)


# BENCH COMPARISON
@pytest.mark.parametrize("f", [1, 19661, 32768, 65535])
def test_wrong_second_stage_delay_is_caught(f):
    count = 2 * dsm_cases.WINDOW
    seen = [0] * mash.LATENCY + undelayed(f, count)
    assert any("differs from the reference" in miss for miss in dsm_cases.sequence_misses(seen, f))


def test_right_sequence_passes_and_a_late_one_fails():
    right = [0] * mash.LATENCY + mash.sequence(19661, 3000)
    assert dsm_cases.sequence_misses(right, 19661) == []
    late = [0] + right[:-1]
    assert dsm_cases.sequence_misses(late, 19661)
    early = right[1:] + [0]
    assert dsm_cases.sequence_misses(early, 19661)


def test_dither_sequence_against_a_dither_free_reference_fails():
    seen = [0] * mash.LATENCY + mash.sequence(19661, 3000, dither=True)
    assert dsm_cases.sequence_misses(seen, 19661, dither=True) == []
    assert dsm_cases.sequence_misses(seen, 19661, dither=False)


def test_out_of_range_value_is_named():
    seen = [0] * mash.LATENCY + mash.sequence(19661, 100)
    seen[50] = 5
    misses = dsm_cases.sequence_misses(seen, 19661)
    assert any("outside" in miss for miss in misses)


def test_first_difference_in_both_orders():
    assert dsm_cases.first_difference([1, 2, 3], [1, 2, 4]) == 2
    assert dsm_cases.first_difference([1, 2, 4], [1, 2, 3]) == 2
    assert dsm_cases.first_difference([1, 2], [1, 2, 3]) == 2
    assert dsm_cases.first_difference([1, 2, 3], [1, 2, 3]) is None


def test_mean_off_by_one_and_short_record_fail():
    f = 19661
    seen = [0] * mash.LATENCY + mash.sequence(f, 2 * dsm_cases.WINDOW)
    seen[-1] += 1
    assert dsm_cases.mean_misses(seen, f)[0]
    short = seen[:dsm_cases.WINDOW]
    assert dsm_cases.mean_misses(short, f)[0]


def test_garbled_inputs_fail():
    with pytest.raises(mash.MashError):
        mash.carries(65536, 10)
    with pytest.raises(mash.MashError):
        mash.carries(-1, 10)
    with pytest.raises(mash.MashError):
        mash.combine([0, 1], [0], [0, 0])
