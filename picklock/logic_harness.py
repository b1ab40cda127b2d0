import bisect
import json
import math
import os
import sys
import tempfile
from pathlib import Path

import cocotb
import numpy as np
from cocotb.clock import Clock
from cocotb.triggers import Event, First, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

from picklock.model import params as parameters
from picklock.model.events import quantization_term
from picklock.regs import (BAND, CONTROL, COUNT_SEARCH, COUNT_TRIM, FRACTION_DITHER_SHIFT,
                           FRACTION_FRAC_EN_MASK, FRACTION_F_SHIFT, FRACTION_NINT_SHIFT, STATUS, STATUS_CAL_FAIL_MASK,
                           STATUS_LOCK_MASK, TRIM)

ROOT = Path(__file__).resolve().parent.parent
TOP = "picklock_ctrl"
BUS_PERIOD_NS = 10
BUS_PHASE_NS = 3            # keeps bus edges off the reference edges
LOCK_TOLERANCE = 50e-12
SETTLED_SAMPLES = 50        # one microsecond of reference cycles
SETTLED_SPREAD = 10e-12
FRACTIONAL_SETTLED_SPREAD = LOCK_TOLERANCE
MAX_CYCLES = 2500           # 50 us from enable
EDGE_MATCH = 1e-13          # a phase error's divider edge against the logged rising edge

# Sequencer states, as in ctrl_sequencer
IDLE, BIAS_WAIT, VCO_WAIT, SEARCH_WAIT, SEARCH_COUNT = 0, 1, 2, 3, 4
LOW_WAIT, LOW_COUNT, HIGH_WAIT, HIGH_COUNT, TRIM_STATE, CHECK, RELEASE, RUN, FAIL = range(5, 14)
CONTROLS = ("en_bias", "en_vco", "en_pump", "band", "nsel", "iptrim", "cal_force", "cal_tap")


class HarnessError(RuntimeError):
    """A logic simulation that could not run or gave no usable answer."""


# MEASUREMENT
def lock_time(times, errors, start, tolerance=LOCK_TOLERANCE, settled=SETTLED_SAMPLES,
              spread=SETTLED_SPREAD):
    """Time from start until the phase error stays within tolerance of its final value."""
    if len(times) != len(errors):
        raise HarnessError(f"{len(times)} times against {len(errors)} phase errors")
    if len(errors) < settled:
        raise HarnessError(f"{len(errors)} phase errors, at least {settled} needed")
    if not all(math.isfinite(x) for x in list(times) + list(errors)):
        raise HarnessError("a phase error or its time is not a number")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise HarnessError("phase error times do not increase")

    tail = errors[-settled:]
    final = sum(tail) / settled
    if max(abs(e - final) for e in tail) > spread:
        raise HarnessError(f"the phase error has not settled: its last {settled} values spread "
                           f"over {1e12 * (max(tail) - min(tail)):.1f} ps")
    outside = [i for i, e in enumerate(errors) if abs(e - final) > tolerance]
    first_inside = outside[-1] + 1 if outside else 0
    return times[first_inside] - start


def less_quantization(record, periods, ratio, ref_period):
    """Phase errors less the quantization term of the divider edge that each one compares.

    record holds (reference edge, phase error) pairs and periods the divider's (rising edge,
    modulus) log. The term is counted from the log's first edge, so it carries a constant, which
    a lock time taken against the final value does not see.
    """
    if not periods:
        raise HarnessError("no divider period was logged")
    rises, lengths = zip(*periods)
    edges = np.asarray(rises, dtype=float)
    if np.any(edges[1:] <= edges[:-1]):
        raise HarnessError("the divider's rising edges do not increase")
    try:
        term = [0.0] + list(quantization_term(lengths, ratio, ref_period))
    except ValueError as error:
        raise HarnessError(f"no quantization term: {error}") from error

    corrected = []
    for reference, error in record:
        rise = reference + error
        at = bisect.bisect_left(rises, rise)
        nearest = min((i for i in (at - 1, at) if 0 <= i < len(rises)), key=lambda i: abs(rises[i] - rise))
        if abs(rises[nearest] - rise) > EDGE_MATCH:
            raise HarnessError(f"no logged divider edge for the phase error at {reference * 1e6:.3f} us")
        corrected.append(error - term[nearest])
    return corrected


def fraction_word(nint, fraction, dither=True):
    """Fraction register value for N = nint + fraction / 65536 in fractional mode."""
    if not 16 <= nint <= 19 or not 0 <= fraction < 65536:
        raise HarnessError(f"N = {nint} + {fraction}/65536 is outside the fractional range")
    return (FRACTION_FRAC_EN_MASK | int(dither) << FRACTION_DITHER_SHIFT | (nint - 16) << FRACTION_NINT_SHIFT
            | fraction << FRACTION_F_SHIFT)


def modulator_ratio(nint, fraction, dither=True):
    """Mean divide ratio of the modulator. Its dither adds one LSB to F half the time, so the mean
    sits half an LSB above F, and a term taken against F alone would drift by 8 fs a cycle."""
    return nint + (fraction + 0.5 * bool(dither)) / 65536


def trim_code(low, high, trim_k):
    """iptrim of the RTL's rule, for checking: smallest code with (8 + code) * D >= TRIM_K."""
    difference = high - low
    for code in range(32):
        if (8 + code) * difference >= trim_k:
            return code
    return 31


def target_hz(params, nsel):
    return (16, 18, 20)[nsel] / params["ref_period_s"]


# CLOSED LOOP
class ClosedLoop:
    """The RTL closed around the event model, stepped once a reference period.

    With a fractional ratio the model takes the RTL's modulus before every divider rising edge,
    and the phase record is the phase error less the quantization term at that ratio.
    """

    def __init__(self, dut, params, nsel, ring_delay=0.0, ratio=None):
        from picklock.model.events import EventModel

        self.dut = dut
        self.params = params
        self.period = params["ref_period_s"]
        self.model = EventModel(params, nsel)
        self.ring_delay = ring_delay
        self.ratio = ratio
        read = CONTROLS + (("frac_en", "modulus") if ratio is not None else ())
        self.outputs = {name: getattr(dut, name) for name in read}
        self.origin_ps = int(round(get_sim_time("ps")))
        self.read_only_ps = None    # time of the last ReadOnly phase entered by the loop
        self.reference = True       # scenarios pause the reference through this flag
        self.adjust = None          # callable(loop, controls) -> controls seen by the model
        self.stopping = False
        self.task = None
        self.waiters = []

        self.steps = 0
        self.enable_time = None
        self.pump_time = None
        self.lock_flag_time = None
        self.lock_drop_time = None
        self.restarts = 0
        self.ref_lost_seen = False
        self.states = []
        self.controls = {}
        self.locked = False

    # DRIVING
    def _to_ps(self, time):
        return self.origin_ps + int(round(time * 1e12))

    def _read(self):
        values = {}
        for name, handle in self.outputs.items():
            value = handle.value
            if not value.is_resolvable:
                raise HarnessError(f"{name} is {value} at {self.model.now * 1e6:.3f} us")
            values[name] = int(value)
        return values

    def _watch(self, controls):
        time = self.model.now
        if controls["en_bias"] and self.enable_time is None:
            self.enable_time = time
        if controls["en_pump"] and self.pump_time is None:
            self.pump_time = time
        state = int(self.dut.sequencer.current.value)
        self.states.append(state)
        fault = int(self.dut.ref_fault.value)
        if fault and state not in (IDLE, BIAS_WAIT, VCO_WAIT, RUN, FAIL):
            self.restarts += 1
        if int(self.dut.ref_lost.value):
            self.ref_lost_seen = True
        locked = bool(int(self.dut.regs.lock_shown.value))
        if locked and self.lock_flag_time is None:
            self.lock_flag_time = time
        if self.locked and not locked:
            self.lock_drop_time = time
        self.locked = locked

    def _take_modulus(self, values):
        self.model.set_modulus(values["modulus"] if values["frac_en"] else None)

    async def _read_only(self):
        # A fractional period can end at the pause where the modulus was read, with nothing left
        # to play, and awaiting ReadOnly again in that phase is illegal in cocotb.
        now = get_sim_time("ps")
        if now != self.read_only_ps:
            await ReadOnly()
            self.read_only_ps = now

    async def _step(self):
        await self._read_only()
        controls = self._read()
        if self.ratio is not None:
            self._take_modulus(controls)
            controls = {name: controls[name] for name in CONTROLS}
        self._watch(controls)
        if self.adjust is not None:
            controls = self.adjust(self, dict(controls))
        self.controls = controls

        model = self.model
        start = model.now
        end = start + self.period
        transitions = []
        if controls["en_vco"] and controls["en_bias"] and not model.ring_running and self.ring_delay > 0:
            model.set_controls(**dict(controls, en_vco=0))
            transitions += model.advance(start + self.ring_delay, [])
        model.set_controls(**controls)
        references = [(self._to_ps(start + self.period / 2), 0, 0), (self._to_ps(end), 2, 1)] if self.reference else []
        now = first = self._to_ps(start)
        if self.ratio is None:
            transitions += model.advance(end, [end] if self.reference else [])
            now = await self._play(transitions, references, now, first + 1)
        else:
            now = await self._fractional_period(transitions, references, end, now, first + 1)
        if now < self._to_ps(end):
            await Timer(self._to_ps(end) - now, unit="ps")
        self.steps += 1

        for waiter in list(self.waiters):
            predicate, event = waiter
            if predicate(self):
                event.set()
                self.waiters.remove(waiter)

    async def _play(self, transitions, references, now, earliest):
        events = sorted([(self._to_ps(time), 1, level) for time, level in transitions] + references)
        for time, kind, level in events:
            time = max(time, earliest)
            if time > now:
                await Timer(time - now, unit="ps")
                now = time
            if kind == 1:
                self.dut.div_clk.value = level
            else:
                self.dut.ref_clk.value = level
        return now

    async def _fractional_period(self, transitions, references, end, now, earliest):
        # The model stops after each fdiv fall, which is played into the RTL before the modulus of
        # the next period is read back, because the modulator steps on that edge.
        model = self.model
        edges = [end] if self.reference else []
        while True:
            transitions += model.advance(end, edges, pause_after_fall=True)
            edges = []
            if model.now >= end:
                return await self._play(transitions, references, now, earliest)
            reached = self._to_ps(model.now)
            due = [event for event in references if event[0] <= reached]
            references = [event for event in references if event[0] > reached]
            now = await self._play(transitions, due, now, earliest)
            transitions = []
            await self._read_only()
            self._take_modulus(self._read())
            earliest = now + 1

    async def _run(self):
        while not self.stopping:
            await self._step()

    def start(self):
        self.task = cocotb.start_soon(self._run())

    async def stop(self):
        self.stopping = True
        await self.task
        self.dut.ref_clk.value = 0
        self.dut.div_clk.value = 0

    async def until(self, predicate, cycles):
        """Wait until predicate(loop) holds after a step; False after the given cycles."""
        if predicate(self):
            return True
        event = Event()
        self.waiters.append((predicate, event))
        await First(event.wait(), Timer(int(round(cycles * self.period * 1e12)), unit="ps"))
        if (predicate, event) in self.waiters:
            self.waiters.remove((predicate, event))
        return event.is_set()

    async def cycles(self, count):
        await Timer(int(round(count * self.period * 1e12)), unit="ps")

    def phase_record(self, last=None):
        """Reference edge times after the pumps start, from enable, with the phase errors, less
        the quantization term on a fractional ratio. With last, only the last so many."""
        if self.pump_time is None:
            return [], []
        logged = self.model.phase_errors if last is None else self.model.phase_errors[-last:]
        record = [(t, e) for t, e in logged if t > self.pump_time]
        errors = [e for _, e in record]
        if self.ratio is not None:
            errors = less_quantization(record, self.model.periods, self.ratio, self.period)
        return [t - self.enable_time for t, _ in record], errors


# BUS
async def bus_write(dut, address, data):
    await RisingEdge(dut.pclk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
    dut.paddr.value, dut.pwdata.value = address, data
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await RisingEdge(dut.pclk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0


async def bus_read(dut, address):
    await RisingEdge(dut.pclk)
    dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 0
    dut.paddr.value = address
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await ReadOnly()
    value = dut.prdata.value
    if not value.is_resolvable:
        raise HarnessError(f"register {address:#04x} reads {value}")
    await RisingEdge(dut.pclk)
    dut.psel.value, dut.penable.value = 0, 0
    return int(value)


def idle_inputs(dut):
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
    dut.paddr.value, dut.pwdata.value = 0, 0
    dut.ref_clk.value, dut.div_clk.value = 0, 0


_bus_clock = {}


async def start_bus_clock(dut):
    if "clock" not in _bus_clock:
        idle_inputs(dut)
        await Timer(BUS_PHASE_NS, unit="ns")
        _bus_clock["clock"] = Clock(dut.pclk, BUS_PERIOD_NS, unit="ns")
        _bus_clock["clock"].start()


async def reset(dut, loop, cycles=5):
    dut.rst_n.value = 0
    await loop.cycles(cycles)
    dut.rst_n.value = 1
    await loop.cycles(2 * cycles)


async def open_loop(dut, params, nsel, ring_delay=0.0, registers=(), ratio=None):
    """Reset the RTL with the reference running, write the registers, and enable it."""
    await start_bus_clock(dut)
    loop = ClosedLoop(dut, params, nsel, ring_delay, ratio)
    loop.start()
    await reset(dut, loop)
    for address, data in registers:
        await bus_write(dut, address, data)
    await bus_write(dut, CONTROL, 1 | nsel << 4)
    return loop


async def calibrate(loop, cycles=MAX_CYCLES):
    """Run until the sequencer releases the loop or fails."""
    await loop.until(lambda run: run.states and run.states[-1] in (RUN, FAIL), cycles)


def settled_spread(loop):
    """Settling bound of the last phase errors.

    On a fractional ratio the loop's own response to the quantization stays in the phase error
    less the quantization term, so there the bound is the lock tolerance itself.
    """
    return SETTLED_SPREAD if loop.ratio is None else FRACTIONAL_SETTLED_SPREAD


async def settle(loop, cycles=MAX_CYCLES):
    """Run on after lock until the phase error has settled, within the cycle limit."""
    spread = settled_spread(loop)

    def settled(run):
        if run.lock_flag_time is None:
            return False
        errors = run.phase_record(SETTLED_SAMPLES)[1]
        if len(errors) < SETTLED_SAMPLES:
            return False
        if loop.ratio is None:
            return max(errors) - min(errors) <= spread
        final = sum(errors) / SETTLED_SAMPLES
        return max(abs(error - final) for error in errors) <= spread

    await loop.until(lambda run: run.states and run.states[-1] == FAIL or settled(run), cycles)


async def summary(loop):
    dut = loop.dut
    low_high = await bus_read(dut, COUNT_TRIM)
    status = await bus_read(dut, STATUS)
    result = {
        "band": await bus_read(dut, BAND),
        "iptrim": await bus_read(dut, TRIM),
        "cal_fail": bool(status & STATUS_CAL_FAIL_MASK),
        "locked": bool(status & STATUS_LOCK_MASK),
        "count_search": await bus_read(dut, COUNT_SEARCH),
        "count_low": low_high & 0xFFF,
        "count_high": low_high >> 16 & 0xFFF,
        "restarts": loop.restarts,
        "ref_lost_seen": loop.ref_lost_seen,
        "lock_flag_time_s": None,
        "release_time_s": None,
        "lock_time_s": None,
        "lock_time_error": None,
    }
    if loop.lock_flag_time is not None:
        result["lock_flag_time_s"] = loop.lock_flag_time - loop.enable_time
    if loop.pump_time is not None:
        result["release_time_s"] = loop.pump_time - loop.enable_time
    times, errors = loop.phase_record()
    result["phase_errors"] = [[t, e] for t, e in zip(times, errors)]
    try:
        result["lock_time_s"] = lock_time(times, errors, 0.0, spread=settled_spread(loop))
        result["final_error_s"] = sum(errors[-SETTLED_SAMPLES:]) / SETTLED_SAMPLES
    except HarnessError as error:
        result["lock_time_error"] = str(error)
    return result


async def cold_start(dut, params, nsel, phase_s=0.0):
    loop = await open_loop(dut, params, nsel, ring_delay=phase_s)
    await calibrate(loop)
    await settle(loop)
    result = await summary(loop)
    await loop.stop()
    return result


# HOST SIDE
def simulate(jobs, work=None, test_module="picklock.logic_cases", top=TOP, benches=()):
    """Run jobs in one Icarus process and return one result each. benches names testbench
    sources under benches/ that are built with the RTL."""
    from cocotb_tools.runner import get_results, get_runner

    if work is None and os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    if work is None:
        (ROOT / "build" / "logic").mkdir(parents=True, exist_ok=True)
        work = tempfile.mkdtemp(prefix="run_", dir=ROOT / "build" / "logic")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise HarnessError("no RTL under rtl/")
    sources += [ROOT / "benches" / name for name in benches]
    job_file = work / "logic_jobs.json"
    result_file = work / "logic_results.json"
    job_file.write_text(json.dumps(jobs))
    if result_file.exists():
        result_file.unlink()

    # The runner hands its own sys.path to the simulator's Python.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    runner = get_runner("icarus")
    build = work / "sim_build"
    try:
        runner.build(sources=sources, hdl_toplevel=top, build_dir=build, always=True,
                     timescale=("1ps", "1ps"), log_file=work / "logic_build.log")
        xml = runner.test(test_module=test_module, hdl_toplevel=top, build_dir=build, test_dir=work,
                          timescale=("1ps", "1ps"), log_file=work / "logic_sim.log",
                          extra_env={"PICKLOCK_LOGIC_JOBS": str(job_file),
                                     "PICKLOCK_LOGIC_RESULTS": str(result_file)},
                          seed=1)
        total, failed = get_results(xml)
    except Exception as error:
        raise HarnessError(f"Icarus did not run: {error}") from error
    if total == 0 or failed:
        raise HarnessError(f"the simulation failed, see {work / 'logic_sim.log'}")
    if not result_file.exists():
        raise HarnessError(f"the simulation wrote no results, see {work / 'logic_sim.log'}")
    results = json.loads(result_file.read_text())
    if len(results) != len(jobs):
        raise HarnessError(f"{len(results)} results for {len(jobs)} jobs")
    return results


def cold_starts(params, runs, work=None):
    """Cold start of the RTL around the event model, one dict per (nsel, phase_s) run.

    phase_s delays the ring's start after the reference edge that raises en_vco, which moves
    fdiv against the reference through every count and so sets the phase at release. Times in
    the result are from en_bias. lock_time_s is None, with lock_time_error saying why, when the
    phase error has not settled within the run.
    """
    parameters.validate(params)
    jobs = [{"kind": "cold_start", "params": params, "nsel": int(nsel), "phase_s": float(phase)}
            for nsel, phase in runs]
    return simulate(jobs, work)
