import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from picklock import measure
from picklock.netlist import levels, netlist_text

REFERENCE_PERIOD = 20e-9
DIVIDE_RATIOS = (16, 18, 20)
NSEL = 2
TARGET_HZ = DIVIDE_RATIOS[NSEL] / REFERENCE_PERIOD
STEP = 20e-12
BIAS_TIME = 4e-6
PUMP_ENABLE = 0.4e-6
CAL_RELEASE = 3.5e-6
RING_ON = 1e-9
STEP_AFTER = 100e-9  # the varactors' pull on vprop has decayed within 0.1% by then
REFERENCE_EDGE = 60e-12
START_TOLERANCE = 1e-3
PASSES = 3
CONTROLS = ("xpll.vint", "xpll.vprop")
ERROR_LINE = re.compile(r"\berror\b|simulation interrupted|aborted|timestep too small", re.I)
RECORDED = ["v(ref_in)", "v(fdiv)", "v(xpll.vint)", "v(xpll.vprop)", "v(xpll.vcm)", "v(vdd)", "i(vsense)"]


class LoopError(RuntimeError):
    """A simulation or measurement of the transistor loop that failed."""


# NGSPICE
def check_output(text, name):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise LoopError(f"{name}: ngspice printed '{line.strip()}'")


def run_ngspice(deck, name, folder="."):
    """Run one deck on one thread; any error line on either stream fails the run."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / f"{name}.sp").write_text(deck)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    after = os.times()
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LoopError(f"ngspice exited with {result.returncode} on {name}.sp, see {name}.log")
    check_output(result.stdout, name)
    check_output(result.stderr, name)
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return result.stdout, cpu


# DECKS
def step_on(time, vdd):
    return f"pwl(0 0 {time:.6e} 0 {time + 0.1e-9:.6e} {vdd})"


def reference_wave(edges, vdd):
    """PWL of a reference whose rising edges are centred on the given times, each high half a period."""
    points = ["0 0"]
    for edge in edges:
        rise, fall = edge - REFERENCE_EDGE / 2, edge + REFERENCE_PERIOD / 2 - REFERENCE_EDGE / 2
        points += [f"{rise:.6e} 0", f"{rise + REFERENCE_EDGE:.6e} {vdd}", f"{fall:.6e} {vdd}",
                   f"{fall + REFERENCE_EDGE:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def target_hz(nsel):
    if nsel not in (0, 1, 2):
        raise LoopError(f"nsel {nsel} selects no divide ratio")
    return DIVIDE_RATIOS[nsel] / REFERENCE_PERIOD


def top_level(vdd, band, trim, reference, ring, pumps, supply, cal_force="0", nsel=NSEL):
    return f"""vsupply supply 0 {supply}
rsupply supply supply_r 1
lsupply supply_r supply_l 0.5n
vsense supply_l vdd 0
vbench vbench 0 {vdd}

vref ref_s 0 {reference}
xref ref_s 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2
ven_bias en_bias_s 0 {vdd}
ren_bias en_bias_s en_bias 1k
ven_vco en_vco_s 0 {ring}
ren_vco en_vco_s en_vco 1k
ven_pump en_pump_s 0 {pumps}
ren_pump en_pump_s en_pump 1k
{levels("band", 6, band, vdd)}
{levels("nsel", 2, nsel, vdd)}
{levels("iptrim", 5, trim, vdd)}
vcal_force0 cal_force0_s 0 {cal_force}
rcal_force0 cal_force0_s cal_force0 1k
{levels("cal_tap", 2, 1, vdd)}
vfrac_en frac_en_s 0 0
rfrac_en frac_en_s frac_en 1k
{levels("modulus", 5, 0, vdd)}

xpll vdd 0 ref_in clk_out fdiv en_bias en_vco en_pump
+ band0 band1 band2 band3 band4 band5 nsel0 nsel1
+ iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force0 cal_tap0 cal_tap1
+ frac_en modulus0 modulus1 modulus2 modulus3 modulus4 picklock
cclk clk_out 0 200f
xlogic fdiv 0 0 vbench vbench fdiv_load sky130_fd_sc_hd__inv_1
"""


def bias_deck(header, vdd, band, trim, pumps=True, clear_down=False, nsel=NSEL):
    """Cold start with the ring off and the reference still, which gives every node's biased value.

    The pumps are enabled here and not in the loop run, because the integral pump's replica loop
    slews its up source gate for about 0.4 us after en_pump. Enabled later, the down source runs alone
    for the first cycles and pulls vint the wrong way. cal_force holds vint at the middle tap
    meanwhile, as during calibration, because a vint set by .ic drifts during the supply ramp and
    can make the varactor model overflow at the first step. It is released well before the end, or
    its switches would still be on when the loop run starts and pull vint to the tap. The PFD is held
    reset until en_pump rises. With the ring off, the divider's held nodes can still give fdiv a late
    edge at ss, which sets the down flip-flop. One reference edge (clear_down) then sets the up
    flip-flop and so resets both.

    The open passes start from a second state with the pumps never enabled (pumps=False). Turning
    them off at the start of a pass releases the replica amplifier's input charge onto vint and
    lifts it by about 15 mV at tt, which the loop run never sees.
    """
    reference = "0"
    if clear_down:
        edge = CAL_RELEASE - 0.3e-6
        reference = f"pwl(0 0 {edge:.6e} 0 {edge + REFERENCE_EDGE:.6e} {vdd})"
    return f"""picklock loop bias start
.include {header}
.include blocks.spice
.options method=trap xmu=0.4
{top_level(vdd, band, trim, reference, "0", step_on(PUMP_ENABLE, vdd) if pumps else "0", f"pwl(0 0 200n {vdd})",
           f"pwl(0 {vdd} {CAL_RELEASE:.6e} {vdd} {CAL_RELEASE + 0.1e-9:.6e} 0)", nsel)}
.control
set num_threads=1
tran 2n {BIAS_TIME} {BIAS_TIME - 20e-9:.6e} 2n uic
set filetype=ascii
write {"state" if pumps else "state_off"}.raw
.endc
.end
"""


def read_state(path):
    """Node voltages at the last time point of an ngspice ASCII raw file."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise LoopError(f"cannot read {path}: {error}") from error
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError) as error:
        raise LoopError(f"{path} is not an ASCII raw file") from error
    variables = [lines[start + k].split() for k in range(count)]
    tokens = " ".join(lines[values_at:]).split()
    points = len(tokens) // (count + 1)
    if points < 1 or len(tokens) % (count + 1):
        raise LoopError(f"{path} holds {len(tokens)} numbers, not whole points of {count}")
    try:
        values = [float(token) for token in tokens[-count:]]
    except ValueError as error:
        raise LoopError(f"{path}: cannot read the last point") from error
    state = {}
    for (_, name, kind), value in zip(variables, values):
        name = name.lower()
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        if kind == "voltage" and math.isfinite(value):
            state[name] = value
    return state


def initial_conditions(state, overrides=None):
    """.ic lines for every circuit node of a state, with some nodes overridden.

    The kit cells' own nodes are kept, because the PFD flip-flops must start in the
    state the bias run left them in. A stale set flip-flop there makes the PFD read
    a 1.5 ns lag as an 18.5 ns lead. Transistor body nodes (names from "m.") are
    left to ngspice.
    """
    values = dict(state)
    values.update(overrides or {})
    entries = [f"v({name})={value:.6g}" for name, value in sorted(values.items())
               if not name.startswith("m.") and name != "time"]
    if not entries:
        raise LoopError("no node voltages to start from")
    return "\n".join(".ic " + " ".join(entries[k:k + 8]) for k in range(0, len(entries), 8))


def loop_deck(header, vdd, band, trim, conditions, reference, pumps, stop, record, time_step=STEP, extra=(),
              nsel=NSEL):
    return f"""picklock closed loop
.include {header}
.include blocks.spice
.options method=trap xmu=0.4
{top_level(vdd, band, trim, reference, step_on(RING_ON, vdd), pumps, vdd, nsel=nsel)}
{conditions}
.control
set num_threads=1
tran {time_step} {stop} 0 {time_step} uic
set wr_singlescale
set wr_vecnames
wrdata {record} {" ".join(RECORDED)} v(xpll.vco) {" ".join(extra)}
rusage all
.endc
.end
"""


# MEASUREMENT
def waves(path, extra=()):
    names = RECORDED + ["v(xpll.vco)"] + list(extra)
    time_axis, columns = measure.read_wrdata(path, names)
    return time_axis, dict(zip(names, columns))


def ring_frequency(time_axis, vco, vdd, start, stop):
    edges = measure.rising_edges(time_axis, vco, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise LoopError(f"the ring gives {edges.size} edges between {start:g} and {stop:g} s")
    return (edges.size - 1) / (edges[-1] - edges[0])


def pfd_state(state, vdd):
    """Which PFD outputs the bias run left high."""
    high = []
    for name in ("up", "dn"):
        if f"xpll.{name}" not in state:
            raise LoopError(f"the bias state holds no xpll.{name}")
        if state[f"xpll.{name}"] > vdd / 2:
            high.append(name)
    return high


def step_edges(divider_edges, step_after, initial_error):
    """Reference edges on the divider edges up to the step, then a period train initial_error ahead."""
    later = divider_edges[divider_edges >= step_after]
    if later.size == 0:
        raise LoopError("no divider edge where the step is to start")
    before = divider_edges[divider_edges < later[0]]
    if before.size > 1 and np.min(np.diff(before)) < 0.6 * REFERENCE_PERIOD:
        raise LoopError("the divider gives edges closer than 0.6 of a reference period before the step")
    return before, later[0] - initial_error


def timepoints(output):
    match = re.search(r"Transient timepoints\s*=\s*(\d+)", output)
    if not match:
        raise LoopError("ngspice printed no count of time points")
    return int(match.group(1))


# WHOLE RUN
class TransistorLoop:
    def __init__(self, header, netlist_path, vdd, folder, standins=(), nsel=NSEL):
        """Integer mode: frac_en is held low, and the fractional divider's idle chain is left out
        behind its gated buffer, which stays on the vco tap (benches/standin/div_mmd.spice). Held,
        the chain only leaks (fracdiv prints its idle current), but its devices more than doubled
        the CPU of a loop-level run (108.5 s against 50.7 s for 150 ns of the top at tt)."""
        standins = tuple(standins) + ("div_mmd",)
        self.header = Path(header).resolve()
        self.vdd = vdd
        self.nsel = nsel
        self.target_hz = target_hz(nsel)
        self.folder = Path(folder)
        (self.folder / "blocks.spice").write_text(netlist_text(netlist_path, standins))
        self.cpu_s = 0.0
        self.bias_pfd_high = []

    def run(self, deck, name):
        output, cpu = run_ngspice(deck, name, self.folder)
        self.cpu_s += cpu
        return output

    def bias_run(self, band, trim, pumps=True, clear_down=False):
        name = "bias" if pumps else "bias_off"
        path = self.folder / ("state.raw" if pumps else "state_off.raw")
        self.run(bias_deck(self.header, self.vdd, band, trim, pumps, clear_down, nsel=self.nsel), name)
        return read_state(path)

    def cleared_bias_state(self, band, trim):
        """The pumps-on bias run's end state after any clearing edge, with the first run's high PFD
        outputs kept in bias_pfd_high."""
        state = self.bias_run(band, trim)
        self.bias_pfd_high = pfd_state(state, self.vdd)
        if self.bias_pfd_high == ["dn"]:
            state = self.bias_run(band, trim, clear_down=True)
        return state

    def biased_state(self, band, trim, pumps=True):
        if not pumps:
            return self.bias_run(band, trim, pumps=False)
        state = self.cleared_bias_state(band, trim)
        high = pfd_state(state, self.vdd)
        if high:
            raise LoopError(f"the PFD leaves the bias run with {' and '.join(high)} high, so a pump is left on")
        return state

    def open_pass(self, band, trim, state, vint, name):
        """Ring running with the pumps off: divider edges, the reference buffer's delay and the frequency."""
        stop = STEP_AFTER + 2 * REFERENCE_PERIOD
        delay = 5e-9
        reference = (f"pulse(0 {self.vdd} {delay} {REFERENCE_EDGE} {REFERENCE_EDGE} "
                     f"{REFERENCE_PERIOD / 2 - REFERENCE_EDGE} {REFERENCE_PERIOD})")
        conditions = initial_conditions(state, {"xpll.vint": vint})
        self.run(loop_deck(self.header, self.vdd, band, trim, conditions, reference, "0", stop, f"{name}.txt",
                           nsel=self.nsel), name)
        time_axis, wave = waves(self.folder / f"{name}.txt")
        divider = measure.rising_edges(time_axis, wave["v(fdiv)"], self.vdd / 2)
        references = measure.rising_edges(time_axis, wave["v(ref_in)"], self.vdd / 2)
        if references.size == 0:
            raise LoopError(f"{name}: the reference buffer gives no edge")
        _, edge = step_edges(divider, STEP_AFTER, 0.0)
        frequency = ring_frequency(time_axis, wave["v(xpll.vco)"], self.vdd, edge - REFERENCE_PERIOD, edge)
        return {"conditions": conditions, "divider": divider, "buffer_delay": references[0] - (delay + REFERENCE_EDGE / 2),
                "vint": vint, "frequency_error": frequency / self.target_hz - 1}

    def preset(self, band, trim, vint, gain_hz_per_v):
        """Correct the preset vint until the running ring is within START_TOLERANCE of the target."""
        state = self.biased_state(band, trim, pumps=False)
        for attempt in range(PASSES):
            start = self.open_pass(band, trim, state, vint, f"open{attempt}")
            start["passes"] = attempt + 1
            if abs(start["frequency_error"]) <= START_TOLERANCE:
                start["state"] = self.biased_state(band, trim)
                start["conditions"] = initial_conditions(start["state"], {"xpll.vint": vint})
                return start
            vint -= start["frequency_error"] * self.target_hz / gain_hz_per_v
        raise LoopError(f"the ring still runs {100 * start['frequency_error']:+.3f}% from {self.target_hz / 1e6:.0f} MHz "
                        f"after {PASSES} passes")

    def closed(self, band, trim, start, initial_error, cycles, time_step=STEP, extra=(), name="loop"):
        """Pumps on and the reference on the divider's edges while the ring settles, then a phase step.

        Until the step the PFD gives only its reset pulses. The step moves the reference initial_error
        ahead of the divider (positive: the divider lags), and the run lasts cycles periods after it.
        The ring's frequency offset at the step is measured over the two divider periods before it.
        """
        before, step = step_edges(start["divider"], STEP_AFTER, initial_error)
        edges = np.concatenate([before, step + REFERENCE_PERIOD * np.arange(cycles + 1)])
        reference = reference_wave(edges - start["buffer_delay"], self.vdd)
        stop = step + (cycles + 0.5) * REFERENCE_PERIOD
        before_cpu = self.cpu_s
        output = self.run(loop_deck(self.header, self.vdd, band, trim, start["conditions"], reference,
                                    str(self.vdd), stop, f"{name}.txt", time_step, extra, self.nsel), name)
        cpu = self.cpu_s - before_cpu
        time_axis, wave = waves(self.folder / f"{name}.txt", extra)
        references = measure.rising_edges(time_axis, wave["v(ref_in)"], self.vdd / 2)
        divider = measure.rising_edges(time_axis, wave["v(fdiv)"], self.vdd / 2)
        references = references[references > step - REFERENCE_PERIOD / 2]
        cycle_times, errors = measure.phase_error(references, divider, REFERENCE_PERIOD)
        at = int(np.searchsorted(divider, step - REFERENCE_PERIOD / 2))
        if at < 2:
            raise LoopError("fewer than two divider edges before the step")
        frequency_error = 2 * REFERENCE_PERIOD / (divider[at] - divider[at - 2]) - 1
        # Sampled before both edges of the first pair, so that no pulse of the step is in the values.
        before = step - abs(initial_error) - 1e-9
        at_step = {name: float(np.interp(before, time_axis, wave[f"v(xpll.{name})"])) for name in ("vint", "vprop", "vcm")}
        return {"time": time_axis, "waves": wave, "cycle_times": cycle_times, "errors": errors, "step": step,
                "at_step": at_step, "step_frequency_error": frequency_error,
                "step_frequency_time": float(divider[at] + divider[at - 2]) / 2, "cpu_s": cpu, "timepoints": timepoints(output)}
