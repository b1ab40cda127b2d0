import re

import pytest

from picklock import fracdiv_sequence, mash


def contains(sequence, part):
    return any(sequence[index:index + len(part)] == part for index in range(len(sequence) - len(part) + 1))


def pwl_breakpoints(text):
    body = text[text.index("pwl(v(count),") + len("pwl(v(count),"):text.rindex(")")]
    numbers = [float(value) for value in re.findall(r"-?\d+(?:\.\d+)?", body.replace("+", " "))]
    return list(zip(numbers[0::2], numbers[1::2]))


def value_at(points, count):
    for (low, value), (high, _) in zip(points[:-1], points[1:]):
        if low < count < high:
            return value
    raise AssertionError(f"count {count} is not inside one segment")


# TABLE CONTENT
def test_sweep_starts_at_18_and_runs_every_modulus_in_order():
    sweep = fracdiv_sequence.sweep()
    assert sweep[:2] == [18, 18]
    assert sweep[2:22] == list(range(12, 32))
    assert set(sweep[2:]) == set(range(12, 32))


def test_sweep_holds_the_crossings_and_the_largest_steps():
    sweep = fracdiv_sequence.sweep()
    assert contains(sweep, [15, 16, 15, 16])
    assert contains(sweep, [12, 31, 12, 31])
    assert contains(sweep, [13, 20, 13])
    assert contains(sweep, [16, 23, 16])
    assert len(sweep) == 2 + 20 + 4 + 4 + 6


def test_table_ends_with_66_cycles_of_the_reference_mash():
    table = fracdiv_sequence.moduli()
    expected = [16 + y for y in mash.sequence(19661, 66, dither=True)]
    assert table[:len(fracdiv_sequence.sweep())] == fracdiv_sequence.sweep()
    assert table[len(fracdiv_sequence.sweep()):] == expected
    assert len(table) == 36 + 66
    assert all(12 <= modulus <= 31 for modulus in table)


def test_period_sums():
    text = fracdiv_sequence.include_text()
    assert ".param sweep_periods=715\n" in text
    assert f".param all_periods={715 + 16 * 66 + sum(mash.sequence(19661, 66, dither=True))}\n" in text


# INCLUDE
def test_committed_include_is_current():
    assert fracdiv_sequence.INCLUDE.read_text() == fracdiv_sequence.include_text()


def test_include_first_line_names_its_generator():
    first = fracdiv_sequence.include_text().splitlines()[0]
    assert first.startswith("*")
    assert "python -m picklock.fracdiv_sequence" in first


def test_pwl_holds_entry_k_around_count_k():
    points = pwl_breakpoints(fracdiv_sequence.include_text())
    table = fracdiv_sequence.moduli()
    for count, modulus in enumerate(table):
        assert value_at(points, count) == modulus
        assert value_at(points, count - 0.4) == modulus
        assert value_at(points, count + 0.4) == modulus
    assert points[0][0] < -0.5
    assert points[-1] == (pytest.approx(len(table) + 32), table[-1])
    assert value_at(points, len(table) + 20) == table[-1]
