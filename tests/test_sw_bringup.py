import ctypes
import re
import subprocess
from pathlib import Path

import pytest

from picklock.model import bringup_bench as host
from picklock.model.bringup_bench import (BAD_ARGUMENT, CAL_FAILED, LOCK_LOST, LOCKED, NO_REFERENCE,
                                          TIMED_OUT)

ROOT = Path(__file__).resolve().parent.parent
CONTROL, STATUS, IRQ_STATUS = 0x00, 0x04, 0x24
IDLE, SEARCH_COUNT, RUN, FAIL = 0, 4, 12, 13
FLAGS = ["-std=c99", "-O2", "-Wall", "-Wextra", "-Werror", "-fPIC", "-shared"]


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    path = tmp_path_factory.mktemp("sw") / "libpicklock.so"
    built = subprocess.run(["gcc", *FLAGS, "-o", str(path), str(ROOT / "sw" / "picklock.c")],
                           capture_output=True, text=True)
    assert built.returncode == 0 and not built.stderr, built.stderr
    return host.Library(path)


class Block:
    """Register fake of the logic, whose status moves on a count of status reads after enable."""

    def __init__(self, reference=True, lock_after=20, fail_after=None, idle_after=1, state=IDLE,
                 cal_fail=False, control=2 << 4):
        self.reference = reference
        self.lock_after, self.fail_after, self.idle_after = lock_after, fail_after, idle_after
        self.state, self.cal_fail, self.lock = state, cal_fail, state == RUN
        self.control = control
        self.irq_status = 0
        self.count = 0            # status reads since the last control write
        self.accesses = []

    def status(self):
        self.count += 1
        if self.control & 1:
            if self.count >= 2 and self.state == IDLE:
                self.state, self.cal_fail = SEARCH_COUNT, False
            if self.fail_after is not None and self.count >= self.fail_after:
                self.state, self.cal_fail = FAIL, True
            elif self.lock_after is not None and self.count >= self.lock_after:
                self.state, self.lock = RUN, True
        elif self.idle_after is not None and self.count >= self.idle_after:
            self.state, self.lock = IDLE, False
        busy = self.state not in (IDLE, RUN, FAIL)
        return ((self.lock and self.reference) | self.cal_fail << 1 | self.reference << 2 | busy << 4
                | self.state << 8)

    def read(self, offset):
        value = {STATUS: self.status, CONTROL: lambda: self.control, IRQ_STATUS: lambda: self.irq_status}[offset]()
        self.accesses.append(("read", offset, value))
        return value

    def write(self, offset, value):
        self.accesses.append(("write", offset, value))
        if offset == CONTROL:
            self.control, self.count = value, 0
        elif offset == IRQ_STATUS:
            self.irq_status &= ~value

    def registers(self):
        return host.Registers(self.read, self.write)

    def writes(self, offset=CONTROL):
        return [value for kind, where, value in self.accesses if kind == "write" and where == offset]


@pytest.mark.parametrize("ratio, code", [(16, 0), (18, 1), (20, 2)])
def test_lock_at_each_ratio_writes_its_nsel(library, ratio, code):
    block = Block()
    assert library.start(block.registers(), ratio) == LOCKED
    assert block.accesses[0] == ("read", STATUS, 0x4)
    assert block.writes() == [code << 4, 1 | code << 4]
    assert block.writes(IRQ_STATUS) == [3]


def test_no_reference_reads_its_bound_and_writes_nothing(library):
    block = Block(reference=False)
    assert library.start(block.registers(), 20) == NO_REFERENCE
    assert block.accesses == [("read", STATUS, 0)] * host.REFERENCE_POLLS


def test_calibration_failure_is_reported_and_the_block_disabled(library):
    block = Block(fail_after=30, lock_after=None)
    assert library.start(block.registers(), 18) == CAL_FAILED
    assert block.writes() == [1 << 4, 1 | 1 << 4, 1 << 4]


def test_cal_fail_of_an_earlier_run_is_not_reported(library):
    block = Block(cal_fail=True)
    assert library.start(block.registers(), 20) == LOCKED


def test_a_loop_that_never_locks_times_out_after_exactly_its_bound(library):
    for bound in (1, 500):
        block = Block(lock_after=None)
        assert library.start(block.registers(), 20, bound) == TIMED_OUT
        enable = block.accesses.index(("write", CONTROL, 0x21))
        after = block.accesses[enable + 1:]
        assert [access[:2] for access in after[:-1]] == [("read", STATUS)] * bound
        assert after[-1] == ("write", CONTROL, 0x20)


def test_a_sequencer_that_never_idles_times_out(library):
    block = Block(idle_after=None, state=RUN, control=0x21)
    assert library.start(block.registers(), 16) == TIMED_OUT
    assert block.writes() == [0x00]
    assert sum(access[1] == STATUS for access in block.accesses) == 1 + host.IDLE_POLLS


@pytest.mark.parametrize("ratio", [0, 15, 17, 19, 21, 32])
def test_bad_ratio_is_refused_without_a_bus_access(library, ratio):
    block = Block()
    assert library.start(block.registers(), ratio) == BAD_ARGUMENT
    assert block.accesses == []


def test_zero_bound_and_missing_callbacks_are_refused(library):
    block = Block()
    assert library.start(block.registers(), 20, 0) == BAD_ARGUMENT
    assert block.accesses == []
    empty = host.Bus()
    assert library.code.picklock_start(ctypes.byref(empty), 20, 100) == BAD_ARGUMENT
    assert library.code.picklock_check(ctypes.byref(empty)) == BAD_ARGUMENT
    assert library.code.picklock_start(None, 20, 100) == BAD_ARGUMENT


def test_reference_lost_during_calibration_disables(library):
    block = Block(lock_after=None)
    registers = block.registers()
    original = block.status

    def fading():
        value = original()
        if block.control & 1 and block.count >= 40:
            block.reference = False
        return value

    block.status = fading
    assert library.start(registers, 20) == NO_REFERENCE
    assert block.writes() == [0x20, 0x21, 0x20]


def test_ratio_change_from_lock_returns_to_idle_first(library):
    block = Block(state=RUN, control=0x21, idle_after=4)
    assert library.start(block.registers(), 16) == LOCKED
    assert block.writes() == [0x00, 0x01]
    enable = block.accesses.index(("write", CONTROL, 0x01))
    assert block.accesses[enable - 1] == ("read", STATUS, 0x4)


def test_check_reports_lock_and_its_losses(library):
    block = Block(state=RUN, control=0x21)
    registers = block.registers()
    assert library.check(registers) == LOCKED

    block.irq_status = 1
    assert library.check(registers) == LOCK_LOST
    assert block.irq_status == 0 and block.writes(IRQ_STATUS) == [1]
    block.irq_status = 2
    assert library.check(registers) == NO_REFERENCE

    block.lock = False
    assert library.check(registers) == LOCK_LOST
    block.lock, block.reference = True, False
    assert library.check(registers) == NO_REFERENCE


def test_stop_clears_only_enable(library):
    block = Block(control=0x21)
    library.stop(block.registers())
    assert block.writes() == [0x20]


def test_a_failing_callback_fails_the_call(library):
    def broken(offset):
        raise RuntimeError("bus fault")

    registers = host.Registers(broken, lambda offset, value: None)
    with pytest.raises(host.BringupError, match="bus fault"):
        library.start(registers, 20)


def test_python_constants_follow_the_header():
    header = (ROOT / "sw" / "picklock.h").read_text()
    defines = dict(re.findall(r"#define (PICKLOCK_\w+_POLLS) (\d+)u", header))
    assert int(defines["PICKLOCK_REFERENCE_POLLS"]) == host.REFERENCE_POLLS
    assert int(defines["PICKLOCK_IDLE_POLLS"]) == host.IDLE_POLLS
    assert int(defines["PICKLOCK_LOCK_POLLS"]) == host.LOCK_POLLS
    codes = dict(re.findall(r"(PICKLOCK_[A-Z_]+) = (\d+)", header))
    for name in ("LOCKED", "NO_REFERENCE", "CAL_FAILED", "TIMED_OUT", "BAD_ARGUMENT", "LOCK_LOST"):
        assert int(codes[f"PICKLOCK_{name}"]) == getattr(host, name), name
