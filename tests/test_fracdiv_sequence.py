import re

import pytest

from picklock import fracdiv_sequence, mash


def contains(sequence, part):
    return any(sequence[index:index + len(part)] == part for index in range(len(sequence) - len(part) + 1))


def pwl_tables(text):
    """Breakpoints of the modulator's table and of the sequence's, in the include's order."""
    tables = []
    for body in text.split("pwl(v(count),")[1:]:
        body = body[:body.index(")")]
        numbers = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?", body.replace("+", " "))]
        tables.append(list(zip(numbers[0::2], numbers[1::2])))
    return tables


def value_at(points, count):
    for (low, value), (high, _) in zip(points[:-1], points[1:]):
        if low < count < high:
            return value
    raise AssertionError(f"count {count} is not inside one segment")


# TABLE CONTENT
def test_slow_sequence_starts_at_18_and_runs_every_modulus_in_order():
    slow = fracdiv_sequence.slow_sequence()
    assert slow[:1] == [18]
    assert slow[1:21] == list(range(12, 32))
    assert contains(slow, [15, 16, 15, 16])
    assert contains(slow, [12, 31, 12, 31])
    assert len(slow) == 1 + 20 + 8


def test_fast_sequence_adds_the_largest_steps_and_the_pairs():
    sequence = fracdiv_sequence.sequence()
    assert sequence[:29] == fracdiv_sequence.slow_sequence()
    assert contains(sequence, [13, 20, 13])
    assert contains(sequence, [16, 23, 16])
    assert contains(sequence, [15, 17])
    assert contains(sequence, [18, 16])
    assert len(sequence) == 29 + 6 + 4
    assert all(12 <= modulus <= 31 for modulus in sequence)


def test_starts_count_the_first_entries():
    assert fracdiv_sequence.start_sequence() == [18, 12]


def test_modulator_table_is_16_cycles_of_the_reference_mash():
    expected = [16 + y for y in mash.sequence(19661, 16, dither=True)]
    assert fracdiv_sequence.mash_moduli() == expected
    assert all(12 <= modulus <= 31 for modulus in expected)


def test_period_sums():
    text = fracdiv_sequence.include_text()
    mash_periods = 16 * 16 + sum(mash.sequence(19661, 16, dither=True))
    assert ".param fast_periods=763 slow_periods=596\n" in text
    assert f".param start_periods=30 mash_periods={mash_periods}\n" in text


# INCLUDE
def test_committed_include_is_current():
    assert fracdiv_sequence.INCLUDE.read_text() == fracdiv_sequence.include_text()


def test_include_first_line_names_its_generator():
    first = fracdiv_sequence.include_text().splitlines()[0]
    assert first.startswith("*")
    assert "python -m picklock.fracdiv_sequence" in first


def test_table_one_selects_the_modulator():
    text = fracdiv_sequence.include_text()
    assert "v = {table} > 0.5 ? pwl(v(count)," in text
    assert "+ : pwl(v(count)," in text


@pytest.mark.parametrize("which", [0, 1])
def test_pwl_holds_entry_k_around_count_k(which):
    points = pwl_tables(fracdiv_sequence.include_text())[which]
    table = [fracdiv_sequence.mash_moduli(), fracdiv_sequence.sequence()][which]
    for count, modulus in enumerate(table):
        assert value_at(points, count) == modulus
        assert value_at(points, count - 0.4) == modulus
        assert value_at(points, count + 0.4) == modulus
    assert points[0][0] < -0.5
    assert points[-1] == (pytest.approx(len(table) + 32), table[-1])
    assert value_at(points, len(table) + 20) == table[-1]
