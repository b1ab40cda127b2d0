import ctypes
import re
import subprocess
from pathlib import Path

import pytest

from picklock.model import bringup_bench as host
from picklock.model.bringup_bench import BAD_ARGUMENT

ROOT = Path(__file__).resolve().parent.parent
CONTROL, FRACTION = 0x00, 0x28
FLAGS = ["-std=c99", "-O2", "-Wall", "-Wextra", "-Werror", "-fPIC", "-shared"]
REFERENCE_HZ = 50_000_000
STEP_HZ = REFERENCE_HZ / 65536
FRACTION_AT_RESET = 0x22     # dither on, nint 2, frac_en off, F = 0


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("sw") / "libpicklock.so"
    built = subprocess.run(["gcc", *FLAGS, "-o", str(path), str(ROOT / "sw" / "picklock.c")],
                           capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr, built.stderr
    return host.Library(path)


class Block:
    """Register fake that keeps every value written and records every access."""

    def __init__(self, control=0x21):
        self.values = {CONTROL: control, FRACTION: FRACTION_AT_RESET}
        self.accesses = []

    def read(self, offset):
        value = self.values.get(offset, 0)
        self.accesses.append(("read", offset, value))
        return value

    def write(self, offset, value):
        self.accesses.append(("write", offset, value))
        self.values[offset] = value

    def registers(self):
        return host.Registers(self.read, self.write)

    def writes(self):
        return [(offset, value) for kind, offset, value in self.accesses if kind == "write"]


def fraction_word(nint, fraction):
    return 1 | 1 << 1 | (nint - 16) << 4 | fraction << 16


# INTEGER MODE
@pytest.mark.parametrize("hz, code", [(800_000_000, 0), (900_000_000, 1), (1_000_000_000, 2)])
def test_an_integer_ratio_sets_nsel_and_leaves_fractional_mode(library, hz, code):
    block = Block(control=0x21)
    assert library.set_frequency(block.registers(), hz) == (0, hz)
    assert block.writes() == [(CONTROL, 0x01 | code << 4), (FRACTION, FRACTION_AT_RESET)]
    assert block.accesses[0] == ("read", CONTROL, 0x21)


def test_nsel_write_keeps_a_cleared_enable(library):
    block = Block(control=0x00)
    assert library.set_frequency(block.registers(), 1_000_000_000) == (0, 1_000_000_000)
    assert block.writes()[0] == (CONTROL, 0x20)


# FRACTIONAL MODE
def test_915_mhz_is_f_19661_in_one_write(library):
    block = Block()
    assert library.set_frequency(block.registers(), 915_000_000) == (0, 915_000_153)
    assert block.accesses == [("write", FRACTION, fraction_word(18, 19661))]


def test_850_mhz_is_fractional_with_f_zero(library):
    block = Block()
    assert library.set_frequency(block.registers(), 850_000_000) == (0, 850_000_000)
    assert block.accesses == [("write", FRACTION, fraction_word(17, 0))]


@pytest.mark.parametrize("hz, nint, fraction, expected", [(800_000_400, 16, 1, 800_000_763),
                                                           (800_000_300, 16, 0, 800_000_000),
                                                           (999_999_000, 19, 65535, 999_999_237)])
def test_the_fraction_rounds_to_the_nearest_step(library, hz, nint, fraction, expected):
    block = Block()
    status, frequency = library.set_frequency(block.registers(), hz)
    assert (status, frequency) == (0, expected)
    if nint == 16 and fraction == 0:
        assert block.writes() == [(CONTROL, 0x01), (FRACTION, FRACTION_AT_RESET)]
    else:
        assert block.writes() == [(FRACTION, fraction_word(nint, fraction))]


# CARRY INTO N_INT
def test_a_fraction_rounding_to_65536_carries_into_n_int(library):
    block = Block()
    assert library.set_frequency(block.registers(), 849_999_800) == (0, 850_000_000)
    assert block.writes() == [(FRACTION, fraction_word(17, 0))]


@pytest.mark.parametrize("hz, code, expected", [(899_999_900, 1, 900_000_000), (999_999_900, 2, 1_000_000_000)])
def test_a_carry_onto_16_18_or_20_uses_the_integer_divider(library, hz, code, expected):
    block = Block(control=0x01)
    assert library.set_frequency(block.registers(), hz) == (0, expected)
    assert block.writes() == [(CONTROL, 0x01 | code << 4), (FRACTION, FRACTION_AT_RESET)]


def test_the_ratio_written_gives_the_frequency_returned_within_half_a_step(library):
    for hz in range(800_000_000, 1_000_000_001, 3_999_991):
        block = Block()
        status, frequency = library.set_frequency(block.registers(), hz)
        assert status == 0
        offset, value = block.writes()[-1]
        if value & 1:
            ratio = 16 + (value >> 4 & 3) + (value >> 16) / 65536
        else:
            ratio = (16, 18, 20)[block.values[CONTROL] >> 4 & 3]
        assert abs(ratio * REFERENCE_HZ - frequency) <= 0.5
        assert abs(frequency - hz) <= STEP_HZ / 2 + 0.5


# REFUSED INPUT
@pytest.mark.parametrize("hz", [799_999_000, 1_000_001_000, 0, 799_999_999, 1_000_000_001, 2 ** 64 - 1])
def test_out_of_range_fails_without_a_bus_access(library, hz):
    block = Block()
    assert library.set_frequency(block.registers(), hz) == (BAD_ARGUMENT, None)
    assert block.accesses == []


def test_missing_bus_or_result_is_refused(library):
    block = Block()
    registers = block.registers()
    frequency = ctypes.c_uint64(0)
    assert library.code.picklock_set_frequency(ctypes.byref(registers.bus), 915_000_000, None) == BAD_ARGUMENT
    assert library.code.picklock_set_frequency(None, 915_000_000, ctypes.byref(frequency)) == BAD_ARGUMENT
    assert library.code.picklock_set_frequency(ctypes.byref(host.Bus()), 915_000_000,
                                               ctypes.byref(frequency)) == BAD_ARGUMENT
    assert block.accesses == [] and frequency.value == 0


def test_header_limits_and_reference():
    header = (ROOT / "sw" / "picklock.h").read_text()
    defines = {name: int(value) for name, value in re.findall(r"#define (PICKLOCK_\w+_HZ) (\d+)u", header)}
    assert defines == {"PICKLOCK_REFERENCE_HZ": REFERENCE_HZ, "PICKLOCK_MIN_HZ": 800_000_000,
                       "PICKLOCK_MAX_HZ": 1_000_000_000}
