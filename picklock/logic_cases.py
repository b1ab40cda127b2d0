import json
import math
import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, Timer

from picklock import logic_harness as harness
from picklock.logic_harness import LOW_COUNT, RUN, SEARCH_COUNT, bus_read, bus_write
from picklock.regs import (BAND, CONTROL, CONTROL_NSEL_RESET, FRACTION, IRQ_ENABLE, IRQ_STATUS, STATUS, STATUS_BUSY_MASK,
                           STATUS_CAL_FAIL_MASK, STATUS_LOCK_MASK, STATUS_REF_LOST_MASK, STATUS_REF_PRESENT_MASK, TRIM,
                           TRIM_BOUNDS, TRIM_BOUNDS_MAX_RESET, TRIM_BOUNDS_MIN_RESET, TRIM_K, TRIM_K_K_RESET)

COLD_START_LIMIT = 30e-6
COUNT_TOLERANCE = 2          # each count can be one off, and the tap settles within a count
ALIGNED_ERROR = 20e-12
HOLD_WINDOWS = 8
PAUSE_CYCLES = 25            # 0.5 us


# CHECKS
def expected_count(params, nsel, band, tap, cycles=256, ratio=None):
    frequency = params["vco"]["f_tap_hz"][band][tap]
    return frequency / (ratio or (16, 18, 20)[nsel]) * cycles * params["ref_period_s"]


def window_misses(params, nsel, result, ratio=None):
    """Reasons why the calibration result is wrong for this parameter set, or an empty list."""
    misses = []
    band = result["band"]
    target = ratio / params["ref_period_s"] if ratio else harness.target_hz(params, nsel)
    low, high = params["vco"]["f_tap_hz"][band][0], params["vco"]["f_tap_hz"][band][2]
    if not low < target < high:
        misses.append(f"band {band} spans {low / 1e6:.1f} to {high / 1e6:.1f} MHz, not {target / 1e6:.0f}")
    if not result["moved"]:
        for name, tap in (("count_low", 0), ("count_high", 2)):
            expected = expected_count(params, nsel, band, tap, ratio=ratio)
            if abs(result[name] - expected) > COUNT_TOLERANCE:
                misses.append(f"{name} {result[name]} where the VCO gives {expected:.1f}")
        code = harness.trim_code(result["count_low"], result["count_high"], result["trim_k"])
        if result["iptrim"] != code:
            misses.append(f"iptrim {result['iptrim']} where the rule gives {code}")
    return misses


def locked_misses(result, limit=COLD_START_LIMIT):
    misses = []
    if result["cal_fail"]:
        misses.append("cal_fail set")
    if not result["locked"]:
        misses.append("no lock flag")
    if result["lock_time_s"] is None:
        misses.append(result["lock_time_error"] or "no lock time")
    elif result["lock_time_s"] > limit:
        misses.append(f"lock after {result['lock_time_s'] * 1e6:.2f} us")
    return misses


async def finish(loop):
    result = await harness.summary(loop)
    result["moved"] = bool(int(loop.dut.sequencer.moved.value))
    result["trim_k"] = await bus_read(loop.dut, TRIM_K)
    result.pop("phase_errors")
    return result


def verdict(misses, **figures):
    return dict(ok=not misses, reason="; ".join(misses), **figures)


# CASES
async def cold_start(dut, job):
    params, nsel = job["params"], job["nsel"]
    ratio, registers = None, []
    if "fraction" in job:
        ratio = harness.modulator_ratio(job["nint"], job["fraction"], job["dither"])
        registers = [(FRACTION, harness.fraction_word(job["nint"], job["fraction"], job["dither"]))]
    loop = await harness.open_loop(dut, params, nsel, job.get("phase_s", 0.0), registers, ratio)
    await harness.calibrate(loop)
    await harness.settle(loop)
    result = await finish(loop)
    await loop.stop()
    misses = locked_misses(result) + window_misses(params, nsel, result, ratio)
    figures = dict(lock_time_us=_us(result["lock_time_s"]), band=result["band"], iptrim=result["iptrim"],
                   moved=result["moved"])
    if ratio is not None:
        figures["lock_flag_us"] = _us(result["lock_flag_time_s"])
    return verdict(misses, **figures)


async def band_edge(dut, job):
    outcome = await cold_start(dut, job)
    if not outcome["moved"]:
        outcome["ok"] = False
        outcome["reason"] = "; ".join(filter(None, [outcome["reason"], "the band did not move"]))
    return outcome


async def cannot_succeed(dut, job):
    params, nsel = job["params"], job["nsel"]
    loop = await harness.open_loop(dut, params, nsel)
    await harness.calibrate(loop)
    await loop.cycles(10)
    status = await bus_read(dut, STATUS)
    pump = loop.controls["en_pump"]
    end_time = loop.model.now - loop.enable_time
    await loop.stop()
    misses = []
    if not status & STATUS_CAL_FAIL_MASK:
        misses.append(f"no cal_fail after {end_time * 1e6:.1f} us (status {status:#x})")
    if status & (STATUS_BUSY_MASK | STATUS_LOCK_MASK):
        misses.append(f"status {status:#x} still busy or locked")
    if pump:
        misses.append("en_pump raised")
    return verdict(misses, fail_time_us=end_time * 1e6)


async def aligned(dut, job):
    params, nsel = job["params"], job["nsel"]
    loop = await harness.open_loop(dut, params, nsel)
    await harness.calibrate(loop)
    await harness.settle(loop)
    locked_at = loop.lock_flag_time
    await loop.cycles(64 * HOLD_WINDOWS)
    errors = loop.phase_record()[1][-64 * HOLD_WINDOWS:]
    result = await finish(loop)
    await loop.stop()
    misses = locked_misses(result)
    worst = max(abs(e) for e in errors) if errors else math.inf
    if worst > ALIGNED_ERROR:
        misses.append(f"fdiv is {worst * 1e12:.1f} ps from the reference, the case needs 20 ps")
    if locked_at is None or loop.lock_drop_time is not None:
        misses.append("lock dropped while aligned")
    if loop.ref_lost_seen:
        misses.append("reference loss flagged with the reference running")
    return verdict(misses, worst_error_ps=worst * 1e12)


async def pause(dut, job):
    params, nsel = job["params"], job["nsel"]
    state, offset = {"search": (SEARCH_COUNT, 20), "trim": (LOW_COUNT, 100)}[job["during"]]
    loop = await harness.open_loop(dut, params, nsel)
    await loop.until(lambda run: run.states and run.states[-1] == state, harness.MAX_CYCLES)
    await loop.cycles(offset)
    loop.reference = False
    await loop.cycles(PAUSE_CYCLES)
    loop.reference = True
    await harness.calibrate(loop)
    await harness.settle(loop)
    result = await finish(loop)
    await loop.stop()
    misses = locked_misses(result, limit=math.inf) + window_misses(params, nsel, result)
    if result["restarts"] == 0:
        misses.append("calibration was not restarted")
    return verdict(misses, restarts=result["restarts"], band=result["band"], iptrim=result["iptrim"])


async def reference_removed(dut, job):
    params, nsel = job["params"], job["nsel"]
    loop = await harness.open_loop(dut, params, nsel, registers=[(IRQ_ENABLE, 3)])
    await harness.calibrate(loop)
    await loop.until(lambda run: run.lock_flag_time is not None, harness.MAX_CYCLES)
    misses = [] if loop.lock_flag_time is not None else ["no lock before the reference was removed"]
    loop.reference = False
    await loop.cycles(50)
    status = await bus_read(dut, STATUS)
    interrupts = await bus_read(dut, IRQ_STATUS)
    await ReadOnly()
    irq = int(dut.irq.value)
    await loop.stop()
    if status & STATUS_LOCK_MASK:
        misses.append("lock still shown 1 us after the reference stopped")
    if status & STATUS_REF_PRESENT_MASK:
        misses.append("reference still shown present")
    if interrupts != 3 or not irq:
        misses.append(f"irq {irq} with interrupt status {interrupts:#x}, both causes expected")
    return verdict(misses)


async def reference_absent(dut, job):
    params, nsel = job["params"], job["nsel"]
    await harness.start_bus_clock(dut)
    loop = harness.ClosedLoop(dut, params, nsel)
    loop.reference = False
    loop.start()
    await harness.reset(dut, loop)
    await bus_write(dut, IRQ_ENABLE, 2)
    await bus_write(dut, CONTROL, 1 | nsel << 4)
    await loop.cycles(100)
    status = await bus_read(dut, STATUS)
    await ReadOnly()
    irq, enables = int(dut.irq.value), int(dut.en_bias.value) + int(dut.en_vco.value)
    await loop.stop()
    misses = []
    if status & (STATUS_REF_PRESENT_MASK | STATUS_LOCK_MASK | STATUS_BUSY_MASK):
        misses.append(f"status {status:#x} with no reference")
    if not irq:
        misses.append("no interrupt with no reference")
    if enables:
        misses.append("analog blocks enabled with no reference")
    return verdict(misses)


async def half_reference(dut, job):
    params, nsel = job["params"], job["nsel"]
    loop = await harness.open_loop(dut, params, nsel)
    await harness.calibrate(loop)
    await harness.settle(loop)
    result = await finish(loop)
    await loop.stop()
    misses = locked_misses(result, limit=math.inf) + window_misses(params, nsel, result)
    if loop.ref_lost_seen or result["restarts"]:
        misses.append(f"reference loss flagged with the reference running ({result['restarts']} restarts)")
    return verdict(misses)


async def frequency_error(dut, job):
    params, nsel = job["params"], job["nsel"]
    loop = await harness.open_loop(dut, params, nsel, registers=[(IRQ_ENABLE, 1)])
    await harness.calibrate(loop)
    await loop.until(lambda run: run.lock_flag_time is not None, harness.MAX_CYCLES)
    misses = [] if loop.lock_flag_time is not None else ["no lock before the frequency error"]
    await loop.cycles(128)

    # Hold the VCO 0.5% fast with its pumps off, as a loop stuck at a control rail would be.
    model = loop.model
    c2, c1, c0 = model.quadratic[model.band]
    wanted = harness.target_hz(params, nsel) * (1 + job["error"])
    roots = [r.real for r in _roots(c2, c1, c0 - wanted) if 0 <= r.real <= params["vdd_v"]]
    if not roots:
        misses.append("no vint gives the frequency error")
    else:
        model.vint = min(roots, key=lambda r: abs(r - model.vint))
        start = model.now
        loop.adjust = lambda run, controls: dict(controls, en_pump=0)
        await loop.until(lambda run: run.lock_drop_time is not None, 64 * 40)
        if loop.lock_drop_time is None:
            misses.append("lock held for 40 windows at a 0.5% frequency error")
    interrupts = await bus_read(dut, IRQ_STATUS)
    await loop.stop()
    if not interrupts & 1:
        misses.append("no lock-lost interrupt")
    drop = None if loop.lock_drop_time is None or not roots else (loop.lock_drop_time - start) * 1e6
    return verdict(misses, drop_us=drop)


async def trim_phases(dut, job):
    params, nsel = job["params"], job["nsel"]
    misses, codes = [], []
    for phase in job["phases"]:
        loop = await harness.open_loop(dut, params, nsel, phase)
        await harness.calibrate(loop)
        result = await finish(loop)
        await loop.stop()
        codes.append(result["iptrim"])
        wrong = (["cal_fail set"] if result["cal_fail"] else []) + window_misses(params, nsel, result)
        if wrong:
            misses.append(f"phase {phase * 1e9:.2f} ns: " + ", ".join(wrong))
    if len(misses) > 1:
        misses = [f"{len(misses)} of {len(job['phases'])} phases wrong, first at " + misses[0]]
    return verdict(misses, iptrim_min=min(codes), iptrim_max=max(codes))


async def calibrated(dut, params, nsel, registers):
    loop = await harness.open_loop(dut, params, nsel, registers=registers)
    await harness.calibrate(loop)
    result = await finish(loop)
    result["released"] = loop.states[-1] == RUN
    await loop.stop()
    return result


async def trim_clamped(dut, job):
    params, nsel = job["params"], job["nsel"]
    misses = []
    for trim_k, code in ((2000, 31), (100, 0)):
        result = await calibrated(dut, params, nsel, [(TRIM_K, trim_k)])
        if result["iptrim"] != code or result["cal_fail"] or not result["released"]:
            misses.append(f"TRIM_K {trim_k}: iptrim {result['iptrim']}, cal_fail {int(result['cal_fail'])}, "
                          f"released {int(result['released'])}, where code {code} and a release are expected")
    return verdict(misses)


async def trim_bounds(dut, job):
    params, nsel = job["params"], job["nsel"]
    first = await calibrated(dut, params, nsel, [])
    difference = first["count_high"] - first["count_low"]
    misses = []

    # The bounds are widened by one count, so a difference one outside them still passes.
    for low, high, fails in ((difference + 1, 400, False), (difference + 2, 400, True),
                             (1, difference - 1, False), (1, difference - 2, True)):
        result = await calibrated(dut, params, nsel, [(TRIM_BOUNDS, high << 16 | low)])
        seen = result["count_high"] - result["count_low"]
        if seen != difference:
            misses.append(f"difference {seen} on the rerun, {difference} on the first run")
        elif result["cal_fail"] != fails or result["released"] == fails:
            misses.append(f"bounds {low} to {high} with difference {difference}: cal_fail "
                          f"{int(result['cal_fail'])}, released {int(result['released'])}")
    return verdict(misses, difference=difference)


async def reset_midway(dut, job):
    params, nsel = job["params"], job["nsel"]
    loop = await harness.open_loop(dut, params, nsel)
    await loop.until(lambda run: run.states and run.states[-1] == SEARCH_COUNT and run.controls["band"] < 32,
                     harness.MAX_CYCLES)
    misses = []
    dut.rst_n.value = 0
    await loop.cycles(3)
    await ReadOnly()
    held = {name: int(getattr(dut, name).value) for name in harness.CONTROLS}
    if any(held[name] for name in ("en_bias", "en_vco", "en_pump", "cal_force")) or held["band"] != 32:
        misses.append(f"outputs in reset: {held}")
    await Timer(1, unit="ps")
    dut.rst_n.value = 1
    await loop.cycles(5)
    if await bus_read(dut, CONTROL) != CONTROL_NSEL_RESET << 4:
        misses.append("control register not back at its reset value")
    await bus_write(dut, CONTROL, 1 | nsel << 4)
    await harness.calibrate(loop)
    result = await finish(loop)
    await loop.stop()
    if result["cal_fail"] or loop.states[-1] != RUN:
        misses.append("calibration after the reset did not release the loop")
    misses += window_misses(params, nsel, result)
    return verdict(misses)


async def registers(dut, job):
    params, nsel = job["params"], job["nsel"]
    loop = await harness.open_loop(dut, params, nsel)
    misses = []

    # RESET VALUES
    for address, value in ((TRIM_K, TRIM_K_K_RESET),
                           (TRIM_BOUNDS, TRIM_BOUNDS_MAX_RESET << 16 | TRIM_BOUNDS_MIN_RESET),
                           (IRQ_ENABLE, 0), (IRQ_STATUS, 0), (CONTROL, 1 | nsel << 4), (0x3C, 0)):
        read = await bus_read(dut, address)
        if read != value:
            misses.append(f"{address:#04x} reads {read:#x} after reset, not {value:#x}")

    # READ AND WRITE
    for address, written, expected in ((TRIM_K, 0xFFFFFFFF, 0x1FFF), (TRIM_K, 0x0A5A, 0x0A5A),
                                       (TRIM_BOUNDS, 0xFFFFFFFF, 0x0FFF0FFF), (TRIM_BOUNDS, 0x00A00004, 0x00A00004),
                                       (IRQ_ENABLE, 0x2, 0x2), (BAND, 0x15, None), (TRIM, 0x1F, None)):
        before = await bus_read(dut, address)
        await bus_write(dut, address, written)
        read = await bus_read(dut, address)
        expected = before if expected is None else expected
        if read != expected:
            misses.append(f"{address:#04x} reads {read:#x} after writing {written:#x}, not {expected:#x}")
    await bus_write(dut, TRIM_K, TRIM_K_K_RESET)

    # STICKY INTERRUPT
    loop.reference = False
    await loop.cycles(20)
    loop.reference = True
    await loop.cycles(20)
    await ReadOnly()
    irq_set = int(dut.irq.value)
    status = await bus_read(dut, IRQ_STATUS)
    await bus_write(dut, IRQ_STATUS, 0x2)
    cleared = await bus_read(dut, IRQ_STATUS)
    await ReadOnly()
    irq_cleared = int(dut.irq.value)
    if status != 0x2 or not irq_set:
        misses.append(f"interrupt status {status:#x}, irq {irq_set} after a reference pause")
    if cleared or irq_cleared:
        misses.append(f"interrupt status {cleared:#x}, irq {irq_cleared} after clearing")
    level = await bus_read(dut, STATUS)
    if not level & STATUS_REF_PRESENT_MASK or level & STATUS_REF_LOST_MASK:
        misses.append(f"status {level:#x} once the reference is back")

    # DISABLE
    await bus_write(dut, CONTROL, nsel << 4)
    await loop.cycles(5)
    await ReadOnly()
    left = [name for name in ("en_bias", "en_vco", "en_pump", "cal_force") if int(getattr(dut, name).value)]
    if left:
        misses.append(f"{', '.join(left)} still high after the sequence was disabled")
    await loop.stop()
    return verdict(misses)


CASES = {
    "cold_start": cold_start,
    "band_edge": band_edge,
    "cannot_succeed": cannot_succeed,
    "aligned": aligned,
    "pause": pause,
    "reference_removed": reference_removed,
    "reference_absent": reference_absent,
    "half_reference": half_reference,
    "frequency_error": frequency_error,
    "trim_phases": trim_phases,
    "trim_clamped": trim_clamped,
    "trim_bounds": trim_bounds,
    "reset_midway": reset_midway,
    "registers": registers,
}


async def run_case(dut, job):
    outcome = await CASES[job["case"]](dut, job)
    outcome["name"] = job["name"]
    return outcome


def _roots(a, b, c):
    if a == 0:
        return [complex(-c / b)]
    disc = complex(b * b - 4 * a * c) ** 0.5
    return [(-b + disc) / (2 * a), (-b - disc) / (2 * a)]


def _us(seconds):
    return None if seconds is None else seconds * 1e6


# SIMULATOR SIDE
@cocotb.test()
async def run_jobs(dut):
    jobs = json.loads(Path(os.environ["PICKLOCK_LOGIC_JOBS"]).read_text())
    results = []
    for job in jobs:
        if job["kind"] == "cold_start":
            result = await harness.cold_start(dut, job["params"], job["nsel"], job["phase_s"])
        else:
            result = await run_case(dut, job)
        results.append(result)
    Path(os.environ["PICKLOCK_LOGIC_RESULTS"]).write_text(json.dumps(results))
