import json
import os
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from picklock import logic_harness as harness
from picklock import mash
from picklock.logic_harness import FAIL, RUN, SEARCH_WAIT, bus_read, bus_write
from picklock.regs import (CONTROL, CONTROL_ENABLE_MASK, CONTROL_NSEL_SHIFT, FRACTION, FRACTION_DITHER_SHIFT, FRACTION_F_SHIFT, FRACTION_NINT_SHIFT, IRQ_ENABLE,
                           IRQ_STATUS)

ROOT = Path(__file__).resolve().parent.parent
DIV_PERIOD_NS = 10
WINDOW = 1 << 16
WINDOW_SLACK = 3              # the end terms of c2 and c3 move one window's sum by at most this
MEAN_VALUES = (1, 19661, 32768, 65535)
DITHER_VALUES = (0, 19661, 65535)
ZERO_CYCLES = 4096
FOLLOW_CYCLES = 1000          # modulus cycles compared after each change in the closed loop
RESTART_CYCLES = 10           # reference cycles for a change to reach the sequencer
STILL_CYCLES = 200
MODULUS_LOG = "dsm_modulus.txt"   # written by benches/dsm_log.sv in the simulator's folder


def verdict(misses, **figures):
    return dict(ok=not misses, reason="; ".join(misses), **figures)


def fraction_word(frac_en, f, nint=2, dither=False):
    return (int(frac_en) | int(dither) << FRACTION_DITHER_SHIFT | nint << FRACTION_NINT_SHIFT
            | f << FRACTION_F_SHIFT)


def running(dsm):
    """True when the next falling edge steps the modulator rather than clearing it."""
    return bool(int(dsm.frac_on.value)) and not int(dsm.changed.value)


# SEQUENCE CHECKS
def first_difference(seen, expected):
    for index, (a, b) in enumerate(zip(seen, expected)):
        if a != b:
            return index
    return None if len(seen) == len(expected) else min(len(seen), len(expected))


def sequence_misses(seen, f, dither=False):
    """Reasons why y from ctrl_dsm differs from the reference MASH, or an empty list.

    seen starts at the modulator's first running cycle, so its first LATENCY values are zero.
    """
    misses = []
    if seen[:mash.LATENCY] != [0] * mash.LATENCY:
        misses.append(f"y {seen[:mash.LATENCY]} before the first output, zeros expected")
    seen = seen[mash.LATENCY:]
    expected = mash.sequence(f, len(seen), dither)
    index = first_difference(seen, expected)
    if index is not None:
        misses.append(f"y differs from the reference MASH first at cycle {index} "
                      f"({seen[index:index + 6]} against {expected[index:index + 6]})")
    outside = [y for y in seen if not mash.Y_MIN <= y <= mash.Y_MAX]
    if outside:
        misses.append(f"{len(outside)} cycles outside {mash.Y_MIN} to +{mash.Y_MAX}, "
                      f"{min(seen)} to {max(seen)}")
    return misses


def mean_misses(seen, f):
    """The sum over two 2^16-cycle windows must be 2F exactly, each window's within a few counts of F."""
    seen = seen[mash.LATENCY:]
    if len(seen) < 2 * WINDOW:
        return [f"{len(seen)} cycles, {2 * WINDOW} needed"], []
    sums = [sum(seen[:WINDOW]), sum(seen[WINDOW:2 * WINDOW])]
    misses = []
    if sum(sums) != 2 * f:
        misses.append(f"y sums to {sum(sums)} over 2^17 cycles, not 2F = {2 * f}")
    wide = [total for total in sums if abs(total - f) > WINDOW_SLACK]
    if wide:
        misses.append(f"a 2^16-cycle window sums to {wide[0]}, F = {f}")
    return misses, sums


# CTRL_DSM ALONE
async def modulator_run(dut, f, dither, nint, cycles):
    """y of ctrl_dsm over its first running cycles after a reset and one change to frac_en high."""
    dut.log_cycles.value = 0
    dut.frac_en.value, dut.dither.value, dut.nint.value, dut.f.value = 0, 0, 2, 0
    dut.div_rst_n.value = 0
    for _ in range(3):
        await RisingEdge(dut.div_clk)
    dut.div_rst_n.value = 1
    for _ in range(3):
        await RisingEdge(dut.div_clk)
    dut.frac_en.value, dut.dither.value, dut.nint.value, dut.f.value = 1, int(dither), nint, f

    # The inputs stay still once the modulator runs, so its flags are not read again.
    for _ in range(20):
        await RisingEdge(dut.div_clk)
        if running(dut.dsm):
            break
    else:
        raise harness.HarnessError("ctrl_dsm did not start within 20 cycles")

    # The testbench writes the modulus of the next rising edges to its file, which saves a simulator
    # callback on every one of them.
    dut.log_cycles.value = cycles
    await RisingEdge(dut.log_done)
    values = Path(MODULUS_LOG).read_text().split()[-cycles:]
    if len(values) != cycles:
        raise harness.HarnessError(f"the testbench logged {len(values)} of {cycles} cycles")
    if not all(set(value) <= {"0", "1"} for value in values):
        raise harness.HarnessError("the modulus has unknown bits")
    return [int(value, 2) - 16 - nint for value in values]


async def mean_case(dut, job):
    f = job["f"]
    seen = await modulator_run(dut, f, False, job["nint"], mash.LATENCY + 2 * WINDOW)
    wrong, sums = mean_misses(seen, f)
    return verdict(sequence_misses(seen, f) + wrong, window_sums=" ".join(str(total) for total in sums))


async def dither_case(dut, job):
    f = job["f"]
    seen = await modulator_run(dut, f, True, job["nint"], mash.LATENCY + WINDOW)
    body = seen[mash.LATENCY:]
    return verdict(sequence_misses(seen, f, True), y_min=min(body), y_max=max(body))


async def zero_case(dut, job):
    nint = job["nint"]
    seen = await modulator_run(dut, 0, False, nint, ZERO_CYCLES)
    moved = [y for y in seen if y != 0]
    misses = [f"{len(moved)} cycles with y other than 0, first {moved[0]}"] if moved else []
    return verdict(misses, modulus=16 + nint)


# MODE CHANGES IN THE CLOSED LOOP
class ModulusWatch:
    """The modulus at every rising edge of fdiv, with the modulator's flags for the next falling edge."""

    def __init__(self, dut):
        self.dut = dut
        self.samples = []
        self.task = cocotb.start_soon(self._run())

    async def _run(self):
        while True:
            await RisingEdge(self.dut.div_clk)
            await ReadOnly()
            modulus = self.dut.modulus.value
            flag = running(self.dut.dsm)
            self.samples.append((int(modulus) if modulus.is_resolvable else None, flag))

    def mark(self):
        return len(self.samples)

    def segment(self, start):
        """The modulus over the modulator's last unbroken run after sample start."""
        samples = self.samples[start:]
        values = []
        for (_, flag), (modulus, _) in zip(samples, samples[1:]):
            if flag:
                values.append(modulus)
            else:
                values = []
        return values

    def stop(self):
        self.task.cancel()


def follow_misses(label, values, f, nint):
    if len(values) < FOLLOW_CYCLES:
        return [f"{label}: the modulator ran {len(values)} cycles, {FOLLOW_CYCLES} needed"]
    if None in values:
        return [f"{label}: the modulus has unknown bits"]
    seen = [value - 16 - nint for value in values[:FOLLOW_CYCLES]]
    return [f"{label}: {miss}" for miss in sequence_misses(seen, f)]


async def recalibrated(loop, label, mark):
    """Reasons why the sequencer did not go back to the search and release the loop again."""
    misses = []
    await loop.until(lambda run: SEARCH_WAIT in run.states[mark:], RESTART_CYCLES)
    if SEARCH_WAIT not in loop.states[mark:]:
        return [f"{label}: calibration did not start again"]
    pump = loop.controls["en_pump"]
    force = loop.controls["cal_force"]
    if pump or not force:
        misses.append(f"{label}: en_pump {pump} and cal_force {force} in the search")
    await harness.calibrate(loop)
    if loop.states[-1] != RUN:
        misses.append(f"{label}: calibration ended in state {loop.states[-1]}, not released")
    return misses


async def mode_change(dut, job):
    params, nsel, nint = job["params"], job["nsel"], job["nint"]
    loop = await harness.open_loop(dut, params, nsel, registers=[(IRQ_ENABLE, 1)])
    watch = ModulusWatch(dut)
    await harness.calibrate(loop)
    await loop.until(lambda run: run.lock_flag_time is not None, harness.MAX_CYCLES)
    misses = [] if loop.lock_flag_time is not None else ["no lock in integer mode"]
    restarts = 0

    # INTEGER TO FRACTIONAL, THEN A NEW F
    for label, f in (("frac_en set", job["f"]), ("F changed", job["f_next"])):
        mark, sample = len(loop.states), watch.mark()
        await bus_write(dut, FRACTION, fraction_word(True, f, nint))
        wrong = await recalibrated(loop, label, mark)
        restarts += not wrong
        misses += wrong
        if label == "frac_en set" and not await bus_read(dut, IRQ_STATUS) & 1:
            misses.append(f"{label}: no lock-lost interrupt")
        await ReadOnly()
        if not int(dut.frac_en.value):
            misses.append(f"{label}: frac_en low")
        await loop.until(lambda run: len(watch.segment(sample)) >= FOLLOW_CYCLES, 2 * FOLLOW_CYCLES)
        misses += follow_misses(label, watch.segment(sample), f, nint)

    # BACK TO INTEGER AT ANOTHER RATIO
    # The restart takes the nsel written just before, as picklock_set_frequency writes them.
    other = (nsel + 1) % 3
    mark, sample = len(loop.states), watch.mark()
    await bus_write(dut, CONTROL, CONTROL_ENABLE_MASK | other << CONTROL_NSEL_SHIFT)
    await bus_write(dut, FRACTION, fraction_word(False, job["f_next"], nint))
    misses += await recalibrated(loop, "frac_en cleared", mark)
    await loop.cycles(STILL_CYCLES)
    await ReadOnly()
    if int(dut.frac_en.value):
        misses.append("frac_en cleared: frac_en still high")
    if int(dut.nsel.value) != other:
        misses.append(f"frac_en cleared: nsel {int(dut.nsel.value)}, {other} expected")
    tail = [modulus for modulus, _ in watch.samples[-STILL_CYCLES:]]
    if any(modulus != 16 + nint for modulus in tail):
        misses.append(f"frac_en cleared: modulus {sorted(set(tail), key=str)}, {16 + nint} expected")

    # F IN INTEGER MODE
    mark = len(loop.states)
    await bus_write(dut, FRACTION, fraction_word(False, job["f"], nint, dither=True))
    await loop.cycles(STILL_CYCLES)
    if any(state != RUN for state in loop.states[mark:]):
        misses.append("F changed with frac_en low: the sequencer left RUN")

    watch.stop()
    await loop.stop()
    return verdict(misses, recalibrations=restarts)


async def change_in_search(dut, job):
    """A new F while the band search runs starts it again, and the loop is still released."""
    params, nsel, nint = job["params"], job["nsel"], job["nint"]
    loop = await harness.open_loop(dut, params, nsel, registers=[(FRACTION, fraction_word(True, job["f"], nint))])
    await loop.until(lambda run: run.states and run.states[-1] == harness.SEARCH_COUNT, harness.MAX_CYCLES)
    await loop.cycles(30)
    mark = len(loop.states)
    await bus_write(dut, FRACTION, fraction_word(True, job["f_next"], nint))
    misses = await recalibrated(loop, "F changed in the search", mark)
    if FAIL in loop.states:
        misses.append("cal_fail on the way")
    await loop.stop()
    return verdict(misses)


CASES = {"mean": mean_case, "dither": dither_case, "zero": zero_case,
         "mode_change": mode_change, "change_in_search": change_in_search}


def alone_jobs():
    jobs = [dict(case="mean", name=f"dsm_mean_f{f}", f=f, nint=2) for f in MEAN_VALUES]
    jobs += [dict(case="dither", name=f"dsm_dither_f{f}", f=f, nint=3 if f else 0) for f in DITHER_VALUES]
    jobs.append(dict(case="zero", name="dsm_f0_fractional", nint=1))
    return jobs


def loop_jobs(params):
    return [dict(case="mode_change", name="dsm_mode_change_while_running", params=params, nsel=1, nint=2,
                 f=19661, f_next=32768),
            dict(case="change_in_search", name="dsm_f_changed_in_search", params=params, nsel=1, nint=2,
                 f=19661, f_next=1)]


# SIMULATOR SIDE
@cocotb.test()
async def run_jobs(dut):
    jobs = json.loads(Path(os.environ["PICKLOCK_LOGIC_JOBS"]).read_text())
    if hasattr(dut, "log_cycles"):
        Clock(dut.div_clk, DIV_PERIOD_NS, unit="ns", impl="gpi").start()
        await Timer(1, unit="ns")
    results = []
    for job in jobs:
        outcome = await CASES[job["case"]](dut, job)
        outcome["name"] = job["name"]
        results.append(outcome)
    Path(os.environ["PICKLOCK_LOGIC_RESULTS"]).write_text(json.dumps(results))


# HOST SIDE
def run(params, work=None):
    """Every modulator case, ctrl_dsm alone and then in the closed loop, with one result each."""
    if work is None:
        work = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    work = Path(work)
    return (harness.simulate(alone_jobs(), work / "dsm_alone", test_module="picklock.dsm_cases", top="dsm_log",
                             benches=["dsm_log.sv"])
            + harness.simulate(loop_jobs(params), work / "dsm_loop", test_module="picklock.dsm_cases"))
