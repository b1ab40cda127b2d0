import math
import os
import re
import subprocess
import warnings
from pathlib import Path

import numpy as np
from scipy.optimize import OptimizeWarning, curve_fit

from picklock import measure
from picklock.model import params as parameters
from picklock.netlist import levels, netlist_digest, netlist_text
from picklock.transistor_loop import initial_conditions, read_state

ROOT = Path(__file__).resolve().parents[2]
REFERENCE_PERIOD = 20e-9
MEASURED_BANDS = (0, 6, 12, 20, 32, 44, 63)
GAIN_BANDS = (0, 12, 32, 63)
CHECK_BAND = 26
PROP_STEP = 0.1           # V either side of vcm for Kp
TRIM_CODES = (0, 1, 2, 4, 8, 16, 31)
RP_STEP = 0.05            # V either side of vcm for Rp
PFD_CYCLES = 21
SETTLE_BAND = 32
SETTLE_TOLERANCE = 0.005
SETTLE_RUN = 600e-9
SETTLE_WINDOW = 40        # cycles averaged for the final frequency
CREEP_FROM = 30e-9        # past the fast start, after which only the creep is left
CREEP_BANDS = (0, 12, 32)  # where the loop locks at the three ratios and corners
PUMP_MISMATCH = 0.25      # Ip up against down, beyond which a static current stands for neither
CAL_RELEASE = 10e-9
INJECT_AT = 60e-9
INJECT_CURRENT = 5e-6
FILTER_RUN = 460e-9
SUPPLY_RAMP = 200e-9
BIAS_ON = 300e-9
BIAS_WAIT = 1e-6          # en_bias to en_vco in the sequencer
PARTS = ("vco", "pumps", "filter", "pfd", "ring", "taps", "divider")


class FitError(RuntimeError):
    """A fit simulation that failed or printed no usable figure."""


# NGSPICE
ERROR_LINE = re.compile(r"\berror\b|simulation interrupted|aborted|timestep too small", re.I)


def check_output(text, name):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise FitError(f"{name}: ngspice printed '{line.strip()}'")


def printed(text, names, name="output"):
    """Values printed as 'name = value'; every one must be there and finite."""
    values = {}
    for key in names:
        matches = re.findall(rf"^\s*{re.escape(key)}\s*=\s*(\S+)\s*$", text, re.M)
        if not matches:
            raise FitError(f"{name}: no {key} printed")
        try:
            value = float(matches[-1])
        except ValueError as error:
            raise FitError(f"{name}: {key} = {matches[-1]} is not a number") from error
        if not math.isfinite(value):
            raise FitError(f"{name}: {key} is not finite")
        values[key] = value
    return values


class Simulator:
    def __init__(self, header, netlist_path, vdd, workdir):
        self.header = Path(header).resolve()
        self.vdd = vdd
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.cpu_s = 0.0
        self.cpu_by_run = {}
        self.cold_states = {}
        (self.workdir / ".spiceinit").write_text("set num_threads=1\n")
        (self.workdir / "fit_blocks.spice").write_text(netlist_text(netlist_path))

    def run(self, name, body):
        deck = f"{name}\n.include {self.header}\n.include fit_blocks.spice\n{body}\n.end\n"
        (self.workdir / f"{name}.sp").write_text(deck)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.workdir, capture_output=True, text=True)
        after = os.times()
        cpu = after.children_user + after.children_system - before.children_user - before.children_system
        self.cpu_s += cpu
        self.cpu_by_run[name] = cpu
        (self.workdir / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FitError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        check_output(result.stdout + result.stderr, name)
        return result.stdout

    def wave(self, name, names):
        return measure.read_wrdata(self.workdir / name, names)


# STARTING POINT
# The varactor model's cosh overflows while ngspice looks for an operating point with the cal switches
# and pumps around it, on some taps and some versions of the pumps. Every run with the ring or the pumps
# therefore starts from the last point of a cold start (supply ramp, en_bias, the sequencer's wait), and
# the circuit is written twice: cold, with every bench source held at its first value, and running.
# A cold start is run once for the corner and shared by every run that starts from the same cold circuit.
# A band run's rings start from cold starts of single rings: the band's own ring at the low tap, moved at
# each point by the difference that the point makes in band 0's ring. The point moves only the control
# nodes and the varactors, and the band only the bank nodes, so the sum is each ring's own cold state to
# within half a millivolt, apart from the divider's dynamic nodes, which the runs do not read.
def hold(name, node, first, schedule, cold, reference="0"):
    if cold or schedule is None:
        return f"v{name} {node} {reference} {first}"
    return f"v{name} {node} {reference} pwl({schedule})"


def steps(times, values, edge=1e-9):
    points = [f"0 {values[0]}"]
    for time, before, after in zip(times[1:], values, values[1:]):
        points.append(f"{time:.6e} {before} {time + edge:.6e} {after}")
    return " ".join(points)


def supply(vdd, cold):
    if not cold:
        return f"vsup vdd 0 {vdd}\nven_bias en_bias_s 0 {vdd}\nren_bias en_bias_s en_bias 1k"
    return (f"vsup vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})\n"
            f"ven_bias en_bias_s 0 pwl(0 0 {BIAS_ON} 0 {BIAS_ON + 0.1e-9} {vdd})\nren_bias en_bias_s en_bias 1k")


def cold_state(simulator, name, cold):
    """Last point of a cold start of one cold circuit, run once for the corner."""
    states = simulator.cold_states
    if cold not in states:
        # Only the last points are kept, because the whole waveform of a cold start is tens of megabytes.
        stop = BIAS_ON + BIAS_WAIT
        simulator.run(name, f"""{cold}
.options method=trap xmu=0.4
.control
tran 2n {stop:.6e} {stop - 4e-9:.6e} 2n uic
set filetype=ascii
write {name}_state.raw
.endc""")
        states[cold] = read_state(simulator.workdir / f"{name}_state.raw")
    return states[cold]


def from_state(simulator, name, circuit, control, state):
    conditions = initial_conditions(state)
    return simulator.run(name, f"{circuit(False)}\n.options method=trap xmu=0.4\n{conditions}\n{control}")


def from_cold(simulator, name, circuit, control):
    """Run circuit(cold=False) with control, started from the end of circuit(cold=True)."""
    return from_state(simulator, name, circuit, control, cold_state(simulator, f"{name}_bias", circuit(True)))


POINT_NODE = re.compile(r"^([a-z0-9_]*?[a-z_])(\d+)(\..*)?$")


def point_node(node, index):
    """The same node at another point of a vco run, or None for a node that the points share."""
    match = POINT_NODE.match(node)
    if match is None or node.startswith("band"):
        return None
    return f"{match.group(1)}{index}{match.group(3) or ''}"


def vco_cold_state(rings, band, points):
    """Cold state of a band run from cold starts of single rings, keyed by (band, tap, shift): the band's
    own ring at the low tap, moved at each point by what the point changes in band 0's ring."""
    def ring(key):
        if key not in rings:
            raise FitError(f"band {band}: no cold start of the ring at {key}")
        return rings[key]

    own, low = ring((band, "lo", 0.0)), ring((0, "lo", 0.0))
    found = {}
    for k, (_, tap, shift) in enumerate(points):
        moved = ring((0, tap, shift))
        for node, value in own.items():
            if node.startswith("m."):
                continue
            target = point_node(node, k)
            if target is None:
                found[node] = value
                continue
            if node not in moved or node not in low:
                raise FitError(f"band {band}: the band-0 rings have no {node}")
            found[target] = value + moved[node] - low[node]
    return found


def vco_cold_rings(simulator, band, points):
    """Cold starts of the single rings that a band run is built from."""
    keys = {(band, "lo", 0.0), (0, "lo", 0.0)} | {(0, tap, shift) for _, tap, shift in points}
    rings = {}
    for key in sorted(keys):
        code, tap, shift = key
        name = f"fit_cold_b{code}_{tap}{'' if shift == 0 else ('_down' if shift < 0 else '_up')}"
        rings[key] = cold_state(simulator, name, vco_circuit(simulator.vdd, code, [key], True))
    return rings


def recorded(record, signals):
    return f"set wr_singlescale\nset wr_vecnames\nwrdata {record} {' '.join(signals)}"


# VCO
def vco_points(band):
    if band == CHECK_BAND:
        return [(band, "mid", 0.0)]
    points = [(band, tap, 0.0) for tap in ("lo", "mid", "hi")]
    if band in GAIN_BANDS:
        points += [(band, "mid", -PROP_STEP), (band, "mid", PROP_STEP)]
    return points


def vco_circuit(vdd, band, points, cold):
    lines = [
        supply(vdd, cold),
        hold("en", "enin", 0, f"0 0 0.2n 0 0.25n {vdd}", cold),
        "xen enin 0 0 vdd vdd en_vco sky130_fd_sc_hd__buf_2",
        levels("band", 6, band, vdd),
    ]
    for k, (_, tap, shift) in enumerate(points):
        # Each ring has its own bias, and its controls copy that bias's tap and vcm.
        lines += [
            f"xbias{k} vdd 0 en_bias iai{k} icp{k} vcm{k} lo{k} mid{k} hi{k} bias",
            f"xicp{k} icp{k} icp{k} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"eint{k} vinta{k} 0 {tap}{k} 0 1",
            f"rint{k} vinta{k} vint{k} 200",
            f"eprop{k} vpropa{k} 0 vcm{k} 0 1",
            f"vshift{k} vpropb{k} vpropa{k} {shift}",
            f"rprop{k} vpropb{k} vprop{k} 200",
            f"xvco{k} vdd 0 en_vco {' '.join(f'band{bit}' for bit in range(6))} vint{k} vprop{k} iai{k} "
            f"ph1_{k} ph2_{k} ph3_{k} vco{k} vco_core",
            f"xruns{k} 0 vco{k} vint{k} vprop{k} vco_runs",
            f"xdiv{k} vdd 0 vco{k} half{k} div2_tspc",
            f"xmmd_buffer{k} vdd 0 vco{k} 0 mmd_clock{k} mmd_buffer",
            f"cpre{k} half{k} 0 10f",
            f"xout{k} vdd 0 vco{k} clk{k} outbuf",
            f"cload{k} clk{k} 0 200f",
        ]
    return "\n".join(lines)


def vco_signals(points):
    return [f"v(vco{k})" for k in range(len(points))] + ["v(lo0)", "v(mid0)", "v(hi0)", "v(vcm0)"]


def ring_frequency(time, wave, threshold, skip=2, least=4):
    edges = measure.rising_edges(time, wave, threshold)
    edges = edges[skip:]
    if edges.size < least + 1:
        return None
    return (edges.size - 1) / (edges[-1] - edges[0])


def reciprocal_fit(codes, frequencies, degree=4):
    # The bank is binary, so the period is a smooth function of the code, though far from linear near
    # band 0 where the active inductors count most. A quartic in 1/f through the measured bands gives
    # every band, and one band left out of the fit checks it.
    return np.polyfit(np.asarray(codes, float), 1.0 / np.asarray(frequencies, float), degree)


def measure_band(simulator, band, fastest, slowest):
    """Frequencies of one band's points, run with a step and length sized from the band before."""
    points = vco_points(band)
    signals = vco_signals(points)
    step = 1 / (50 * fastest)
    stop = 1e-9 + 8 / slowest
    name = f"fit_vco_b{band}"
    for _ in range(3):
        control = f".save {' '.join(signals)}\n.control\ntran {step:.4e} {stop:.4e} 0 {step:.4e} uic\n"
        control += recorded(f"{name}.txt", signals) + "\n.endc"
        state = vco_cold_state(vco_cold_rings(simulator, band, points), band, points)
        from_state(simulator, name, lambda cold: vco_circuit(simulator.vdd, band, points, cold), control, state)
        time, columns = simulator.wave(f"{name}.txt", signals)
        frequencies = [ring_frequency(time, wave, simulator.vdd / 2) for wave in columns[:len(points)]]
        if all(frequencies):
            if max(frequencies) * step > 1 / 40:
                step = 1 / (50 * max(frequencies))
                continue
            taps = [float(column[0]) for column in columns[len(points):]]
            return dict(zip(points, frequencies)), taps
        stop *= 2
    raise FitError(f"band {band}: the ring gave too few edges or too coarse a step after three runs")


def table_slowdown(previous, band):
    # 1/f grows by at most about 4% a code, and the low tap runs about 20% below the middle one.
    return 0.8 / (1 + 0.04 * (band - previous))


def fit_vco(simulator):
    measured = {}
    fastest, slowest = 2.5e9, 1.0e9
    previous = None
    for band in sorted(MEASURED_BANDS + (CHECK_BAND,)):
        if previous is not None:
            fastest = max(value for (code, _, _), value in measured.items() if code == previous)
            slowest = min(value for (code, _, _), value in measured.items() if code == previous)
            slowest *= table_slowdown(previous, band)
        values, tap_values = measure_band(simulator, band, fastest, slowest)
        measured.update(values)
        previous = band
    taps, vcm = tap_values[:3], tap_values[3]

    all_codes = np.arange(64)
    table = np.empty((64, 3))
    residual = 0.0
    for column, tap in enumerate(("lo", "mid", "hi")):
        frequencies = [measured[(band, tap, 0.0)] for band in MEASURED_BANDS]
        coefficients = reciprocal_fit(MEASURED_BANDS, frequencies)
        table[:, column] = 1.0 / np.polyval(coefficients, all_codes)
        fitted = table[list(MEASURED_BANDS), column]
        residual = max(residual, float(np.max(np.abs(fitted / frequencies - 1))))

    # Kp over Ki is set by the ratio of the two varactors and moves little with the band, so Kp of
    # every band is its own Ki at the middle tap times that ratio, interpolated between measured bands.
    ki_mid = np.array([integral_gain(taps, row, taps[1]) for row in table])
    ratios = []
    for band in GAIN_BANDS:
        kp = (measured[(band, "mid", PROP_STEP)] - measured[(band, "mid", -PROP_STEP)]) / (2 * PROP_STEP)
        if kp <= 0:
            raise FitError(f"band {band}: vprop gain {kp:.3g} Hz/V is not positive")
        ratios.append(kp / ki_mid[band])
    kp_table = ki_mid * np.interp(all_codes, GAIN_BANDS, ratios)

    check = table[CHECK_BAND, 1] / measured[(CHECK_BAND, "mid", 0.0)] - 1
    if not np.all(np.diff(table, axis=1) > 0):
        raise FitError("a band does not tune upwards from the low tap to the high tap")
    return {
        "taps_v": taps,
        "vcm_v": vcm,
        "f_tap_hz": table.tolist(),
        "kp_hz_per_v": kp_table.tolist(),
        "measured": {f"{band}/{tap}/{shift:+.1f}": value for (band, tap, shift), value in measured.items()},
        "band_fit_residual": residual,
        "band_check_error": float(check),
        "kp_over_ki": ratios,
    }


def integral_gain(taps, row, vint):
    c2, c1, _ = np.polyfit(taps, row, 2)
    return 2 * c2 * vint + c1


# PUMPS
def pump_core(vdd, cold, en_vco="0", bands="0 0 0 0 0 0", cal_force=None, taps="0 0", suffix="", ring=True):
    cal = cal_force if cal_force is not None else "vcal{0} cal_force{0} 0 0".format(suffix)
    core = f"""xbias{suffix} vdd 0 en_bias iai{suffix} icp{suffix} vcm{suffix} vtap_lo{suffix} vtap_mid{suffix} vtap_hi{suffix} bias
xprop{suffix} vdd 0 en_pump up upb dn dnb icp{suffix} iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force{suffix} vcm{suffix} vprop{suffix} iint{suffix} pump_prop
xint{suffix} vdd 0 en_pump up upb dn dnb iint{suffix} cal_force{suffix} {taps} vtap_lo{suffix} vtap_mid{suffix} vtap_hi{suffix} vint{suffix} pump_int
{cal}"""
    if suffix or not ring:
        return core + f"\nxiai{suffix} iai{suffix} iai{suffix} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58"
    return f"""{supply(vdd, cold)}
ven_pump en_pump_s 0 {vdd}
ren_pump en_pump_s en_pump 1k
{core}
xvco vdd 0 {en_vco} {bands} vint vprop iai ph1 ph2 ph3 vco vco_core
xruns 0 vco vint vprop vco_runs"""


def trim_sources(vdd, code=0):
    return "\n".join(f"viptrim{bit} iptrim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5))


def idle_pumps(vdd):
    return f"vup up 0 0\nvupb upb 0 {vdd}\nvdn dn 0 0\nvdnb dnb 0 {vdd}"


def pump_dc_deck(vdd):
    # Static currents at operating points. The ring is left out, because its varactors make the
    # operating point fail and add nothing at DC. Both outputs are held by sources that follow vcm and
    # the middle tap, and read the pump currents.
    lines = [supply(vdd, False), f"ven_pump en_pump_s 0 {vdd}", "ren_pump en_pump_s en_pump 1k",
             pump_core(vdd, False, ring=False), trim_sources(vdd), idle_pumps(vdd),
             "eprop propa 0 vcm 0 1", "vshift propb propa 0", "vmprop vprop propb 0",
             "eint inta 0 vtap_mid 0 1", "vmint vint inta 0", ".control"]
    states = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    for code in TRIM_CODES:
        for bit in range(5):
            lines.append(f"alter viptrim{bit} dc = {vdd if code >> bit & 1 else 0}")
        for state, levels_ in states.items():
            lines += [f"alter v{name} dc = {level}" for name, level in zip(("up", "upb", "dn", "dnb"), levels_)]
            lines += ["op", "let ip = i(vmprop)", "let ii = i(vmint)", f"echo ip_{state}_{code} = $&ip",
                      f"echo ii_{state}_{code} = $&ii", "destroy all"]
    lines += [f"alter v{name} dc = {level}" for name, level in zip(("up", "upb", "dn", "dnb"), (0, vdd, 0, vdd))]
    for label, shift in (("plus", RP_STEP), ("minus", -RP_STEP)):
        lines += [f"alter vshift dc = {shift}", "op", "let ip = i(vmprop)", f"echo ip_rp_{label} = $&ip", "destroy all"]
    return "\n".join(lines + [".endc"])


def dac_table(measured):
    # The DAC is binary, so the bits measured one at a time give every code; code 31 checks the sum.
    zero = measured[0]
    weights = [measured[1 << bit] - zero for bit in range(5)]
    table = [zero + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(32)]
    return table, table[31] / measured[31] - 1


def fit_pumps(simulator):
    output = simulator.run("fit_pumps", pump_dc_deck(simulator.vdd))
    names = [f"{kind}_{state}_{code}" for code in TRIM_CODES for state in ("up", "dn") for kind in ("ip", "ii")]
    values = printed(output, names + ["ip_rp_plus", "ip_rp_minus"], "fit_pumps")
    # vmprop and vmint read the current that leaves the pump outputs into the holding sources.
    # The integral pump's up source is slaved to its down source by a replica loop that is far slower
    # than a pump pulse. Held on, that loop doubles the up current, so Ii is the down current, and the
    # pulsed offset run catches what is left of the up/down mismatch.
    ip = {code: (values[f"ip_up_{code}"] - values[f"ip_dn_{code}"]) / 2 for code in TRIM_CODES}
    ii = {code: -values[f"ii_dn_{code}"] for code in TRIM_CODES}
    if min(ip.values()) <= 0 or min(ii.values()) <= 0:
        raise FitError("a pump current flows the wrong way")
    for code in TRIM_CODES:
        up, down = values[f"ip_up_{code}"], -values[f"ip_dn_{code}"]
        if abs(up / down - 1) > PUMP_MISMATCH:
            raise FitError(f"Ip at code {code}: {up * 1e6:.2f} uA up against {down * 1e6:.2f} uA down, "
                           "too far apart for one pump current")
    ip_table, ip_error = dac_table(ip)
    ii_table, ii_error = dac_table(ii)
    rp = 2 * RP_STEP / (values["ip_rp_minus"] - values["ip_rp_plus"])
    if rp <= 0:
        raise FitError(f"Rp reads {rp:.3g} Ohm")
    return {
        "ip_a": ip_table,
        "ii_a": ii_table,
        "rp_ohm": rp,
        "mismatch_ip_code0": values["ip_up_0"] / -values["ip_dn_0"] - 1,
        "static_ii_up_over_down_code0": values["ii_up_0"] / -values["ii_dn_0"],
        "dac_sum_error": max(abs(ip_error), abs(ii_error)),
    }


# LOOP FILTER
def filter_circuit(vdd, cold):
    # vint is released from the middle tap and then charged by a small current, and vprop takes a
    # current step. A second copy without the ring tells the wells and wiring from the filter.
    release = f"0 {vdd} {CAL_RELEASE:.6e} {vdd} {CAL_RELEASE + 1e-9:.6e} 0"
    inject = f"0 0 {INJECT_AT:.6e} 0 {INJECT_AT + 1e-9:.6e} {INJECT_CURRENT}"
    lines = [
        pump_core(vdd, cold, cal_force=hold("cal", "cal_force", vdd, release, cold), taps="tap0 tap1"),
        pump_core(vdd, cold, cal_force=hold("cal_b", "cal_force_b", vdd, release, cold), taps="tap0 tap1",
                  suffix="_b"),
        f"vtap0 tap0 0 {vdd}", "vtap1 tap1 0 0",
        trim_sources(vdd), idle_pumps(vdd),
    ]
    for node in ("vint", "vprop", "vprop_b"):
        current = 0 if cold else f"pwl({inject})"
        lines.append(f"iinj_{node} 0 {node} {current}")
    return "\n".join(lines)


def fit_filter(simulator):
    signals = ["v(vint)", "v(vprop)", "v(vcm)", "v(vprop_b)", "v(vcm_b)"]
    control = f".control\ntran 0.2n {FILTER_RUN:.6e} 0 0.2n uic\n{recorded('fit_filter.txt', signals)}\n.endc"
    from_cold(simulator, "fit_filter", lambda cold: filter_circuit(simulator.vdd, cold), control)
    time, (vint, vprop, vcm, vprop_bare, vcm_bare) = simulator.wave("fit_filter.txt", signals)
    ci = integrating_capacitance(time, vint, INJECT_AT, INJECT_CURRENT)
    rp, total = filter_pole(time, vprop - vcm, INJECT_AT, INJECT_CURRENT)
    _, bare = filter_pole(time, vprop_bare - vcm_bare, INJECT_AT, INJECT_CURRENT)
    if not 0 < bare <= total:
        raise FitError(f"vprop carries {total * 1e12:.3f} pF with the ring and {bare * 1e12:.3f} pF without")
    return {"cp_f": bare, "cprop_f": total - bare, "ci_f": ci, "rp_step_ohm": rp}


def integrating_capacitance(time, volts, start, current):
    """Capacitance from the change of slope when a known current starts."""
    def slope(begin, end):
        inside = (time >= begin) & (time <= end)
        if np.count_nonzero(inside) < 10:
            raise FitError("too few points to fit a slope on vint")
        return np.polyfit(time[inside], volts[inside], 1)[0]

    before = slope(start - 30e-9, start - 2e-9)
    after = slope(start + 20e-9, start + 120e-9)
    capacitance = current / (after - before) if after != before else math.inf
    if not 0 < capacitance < 1e-9:
        raise FitError(f"vint does not rise under the injected current ({after - before:.3g} V/s more)")
    return capacitance


def filter_pole(time, volts, start, current):
    """Rp and the capacitance across it from a current step into Rp and C to ground."""
    base = float(np.mean(volts[(time > start - 20e-9) & (time < start)]))
    final = float(np.mean(volts[time > time[-1] - 30e-9])) - base
    if final <= 0:
        raise FitError("vprop does not rise under the injected current")
    after = time >= start
    shortfall = 1 - (volts[after] - base) / final
    tau = float(np.trapezoid(shortfall, time[after]))
    if not 0 < tau < (time[-1] - start) / 8:
        raise FitError(f"vprop settles with {tau * 1e9:.1f} ns, too slow for the run")
    resistance = final / current
    return resistance, tau / resistance


# PHASE DETECTOR AND OFFSET
def pulse_train(name, node, vdd, edges, cold, rise=60e-12, width=REFERENCE_PERIOD / 2):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + rise:.6e} {vdd}", f"{edge + width:.6e} {vdd}", f"{edge + width + rise:.6e} 0"]
    return hold(name, node, 0, " ".join(points), cold)


def pfd_circuit(vdd, reference, divider, cold):
    return f"""{pump_core(vdd, cold)}
{trim_sources(vdd)}
{pulse_train("refs", "refs", vdd, reference, cold)}
{pulse_train("divs", "divs", vdd, divider, cold)}
xbref refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbdiv divs 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
xpfd vdd 0 en_pump ref div up upb dn dnb pfd
eprop propa 0 vcm 0 1
vmprop vprop propa 0
* vint is held through 100 Ohm, because trap integration rings on a capacitor pinned by a source.
* That is short against the cycle, so each cycle's charge has left Ci before the next is counted.
ehold holda 0 vtap_mid 0 1
vhold holda holdb 0
rhold holdb vint 100"""


def fit_pfd(simulator, integral_current):
    # The PFD runs aligned. Its first pulses kick the integral pump's replica loop, which then rings
    # for many cycles, so the fixed charge a cycle is the constant of a damped cosine fitted to the
    # charge of each cycle after the first. In lock that charge is cancelled by Ii times the error.
    vdd = simulator.vdd
    reference = [5e-9 + k * REFERENCE_PERIOD for k in range(PFD_CYCLES)]
    half, last = vdd / 2, f"{reference[-1] - 1e-9:.6e}"
    lines = [".control", f"tran 20p {reference[-1] + REFERENCE_PERIOD - 2e-9:.6e} 0 20p uic"]
    for k, edge in enumerate(reference):
        lines += [f"meas tran q{k} integ i(vhold) from={edge - 2e-9:.6e} to={edge + REFERENCE_PERIOD - 2e-9:.6e}",
                  f"echo q_{k} = $&q{k}"]
    lines += [f"meas tran delay trig v(ref) val={half} td={last} rise=1 targ v(up) val={half} td={last} rise=1",
              f"meas tran width trig v(up) val={half} td={last} rise=1 targ v(up) val={half} td={last} fall=1",
              "echo pfd_delay = $&delay", "echo up_width = $&width", ".endc"]
    output = from_cold(simulator, "fit_pfd", lambda cold: pfd_circuit(vdd, reference, reference, cold), "\n".join(lines))
    names = [f"q_{k}" for k in range(PFD_CYCLES)]
    values = printed(output, names + ["pfd_delay", "up_width"], "fit_pfd")
    # i(vhold) counts current from the tap into vint, so charge delivered to vint reads negative.
    charge = -np.array([values[name] for name in names[1:]])
    fixed, ringing = settled_charge(charge)
    return {
        "offset_s": -fixed / integral_current,
        "delay_s": values["pfd_delay"],
        "reset_pulse_s": values["up_width"],
        "fixed_charge_c": fixed,
        "ringing_c": ringing,
    }


def settled_charge(charge):
    """Constant and first amplitude of a damped cosine fitted to a charge per cycle."""
    cycles = np.arange(len(charge))
    spectrum = np.abs(np.fft.rfft(charge - charge.mean()))
    guess = 2 * np.pi * max(int(np.argmax(spectrum[1:])) + 1, 1) / len(charge)

    def model(k, constant, amplitude, decay, omega, phase):
        return constant + amplitude * np.exp(-decay * k) * np.cos(omega * k + phase)

    best = None
    for phase in np.linspace(0, 2 * np.pi, 4, endpoint=False):
        try:
            with warnings.catch_warnings():
                warnings.simplefilter("ignore", OptimizeWarning)
                found, _ = curve_fit(model, cycles, charge, maxfev=20000,
                                     p0=[charge.mean(), np.ptp(charge) / 2, 0.05, guess, phase])
        except RuntimeError:
            continue
        error = float(np.sum((model(cycles, *found) - charge) ** 2))
        if best is None or error < best[0]:
            best = (error, found)
    if best is None:
        raise FitError("no damped cosine fits the integral pump's charge per cycle")
    error, found = best
    if math.sqrt(error / len(charge)) > 0.08 * np.ptp(charge) + 1e-17:
        raise FitError("the integral pump's charge per cycle is neither steady nor a damped ring")
    return float(found[0]), float(abs(found[1]))


# RING START AND TAPS
def window_circuit(vdd, band, en_vco, tap_schedule, cold):
    bands = " ".join(f"band{bit}" for bit in range(6))
    return f"""{pump_core(vdd, cold, "en_vco", bands, f"vcal cal_force 0 {vdd}", "tap0 tap1")}
{levels("band", 6, band, vdd)}
{trim_sources(vdd)}
{idle_pumps(vdd)}
{hold("en_vco", "en_vco_s", 0, en_vco, cold)}
ren_vco en_vco_s en_vco 1k
xdiv2 vdd 0 vco half div2_tspc
xdiv8910 vdd 0 half 0 vdd fdiv div8910_tspc
xmmd_buffer vdd 0 vco 0 mmd_clock mmd_buffer
xout vdd 0 vco clk outbuf
cload clk 0 200f
{tap_schedule(cold)}"""


def ring_settling(edges, start, creep=0.0, creep_tau=math.inf):
    """Time from start until the ring's frequency, its creep divided out, stays within SETTLE_TOLERANCE
    of the mean over its last SETTLE_WINDOW cycles, and that mean."""
    try:
        times, frequencies = measure.cycle_frequency(edges, 4)
    except measure.MeasureError as error:
        raise FitError(f"the ring's edges: {error}") from error
    frequencies = frequencies / (1 - creep * np.exp(-(times - start) / creep_tau))
    if times.size < 2 * SETTLE_WINDOW:
        raise FitError(f"the ring gave {edges.size} edges, too few to see it settle")
    final = np.mean(frequencies[-SETTLE_WINDOW:])
    outside = np.nonzero(np.abs(frequencies / final - 1) > SETTLE_TOLERANCE)[0]
    if outside.size and outside[-1] + 1 >= times.size - SETTLE_WINDOW:
        raise FitError(f"the ring is still {100 * (frequencies[outside[-1]] / final - 1):.2f}% off "
                       "at the end of the run")
    settle = times[outside[-1] + 1] - start if outside.size else times[0] - start
    return float(settle), float(final)


def ring_creep(edges, start):
    """Share of its final frequency that the ring still lacks at start by its slow creep, the creep's
    time constant and the final frequency, from an exponential fitted past the fast start."""
    try:
        times, frequencies = measure.cycle_frequency(edges, 4)
    except measure.MeasureError as error:
        raise FitError(f"the ring's edges: {error}") from error
    late = times >= start + CREEP_FROM
    if np.count_nonzero(late) < 2 * SETTLE_WINDOW:
        raise FitError(f"the ring gave {np.count_nonzero(late)} cycles past its fast start, too few to fit its creep")
    age, frequency = times[late] - start, frequencies[late]

    def model(age, final, creep, tau):
        return final * (1 - creep * np.exp(-age / tau))

    final = float(np.mean(frequency[-SETTLE_WINDOW:]))
    span = float(age[-1])
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", OptimizeWarning)
            found, _ = curve_fit(model, age, frequency, p0=[final, 1 - frequency[0] / final, span / 3],
                                 bounds=([0.5 * final, -0.2, 1e-9], [2 * final, 0.2, 20 * span]), maxfev=20000)
    except (RuntimeError, ValueError) as error:
        raise FitError(f"no exponential fits the ring's creep: {error}") from error
    final, creep, tau = (float(value) for value in found)
    if not all(math.isfinite(value) for value in found):
        raise FitError("the ring's creep fit is not finite")
    return creep, tau, final


def ring_start(simulator, band, name):
    """Edges of one band's ring started 2 ns into a run of SETTLE_RUN, with vint on the middle tap."""
    vdd = simulator.vdd
    start = 2e-9

    def circuit(cold):
        return window_circuit(vdd, band, f"0 0 {start} 0 {start + 0.1e-9} {vdd}",
                              lambda _: f"vtap0 tap0 0 {vdd}\nvtap1 tap1 0 0", cold)

    control = f".control\ntran 40p {SETTLE_RUN:.6e} 0 40p uic\n{recorded(f'{name}.txt', ['v(vco)'])}\n.endc"
    from_cold(simulator, name, circuit, control)
    time, (wave,) = simulator.wave(f"{name}.txt", ["v(vco)"])
    edges = measure.rising_edges(time, wave, vdd / 2)
    if edges.size < 100:
        raise FitError(f"band {band}: the ring gave {edges.size} edges in {SETTLE_RUN * 1e9:.0f} ns")
    return edges, start


def fit_ring(simulator):
    # After its first 10 ns the ring creeps by about 0.6% more, with a time constant near 260 ns at tt.
    # The creep is fitted on its own, because the loop bench closes the loop about 0.1 us after en_vco
    # and the loop follows it for a microsecond, and settle_s is read with the creep divided out. Read
    # with it, settle_s grew with the run (62 ns at tt and 98 ns at ss), and the model's fast start
    # still lacked 0.75% of the frequency at the loop bench's step at ss. The creep differs by band
    # (0.75% at band 32 and 0.50% at band 14 at tt), so it is run at a few bands and interpolated
    # between them; slower bands take band 32's.
    runs = {SETTLE_BAND: ring_start(simulator, SETTLE_BAND, "fit_ring")}
    creeps = {}
    for band in CREEP_BANDS:
        if band not in runs:
            runs[band] = ring_start(simulator, band, f"fit_ring_b{band}")
        creeps[band] = ring_creep(*runs[band])[:2]
    settle, final = ring_settling(*runs[SETTLE_BAND], *creeps[SETTLE_BAND])
    all_codes = np.arange(64)
    return {
        "settle_s": settle,
        "settle_final_hz": final,
        "creep": np.interp(all_codes, CREEP_BANDS, [creeps[band][0] for band in CREEP_BANDS]).tolist(),
        "creep_tau_s": np.interp(all_codes, CREEP_BANDS, [creeps[band][1] for band in CREEP_BANDS]).tolist(),
        "creep_at": {str(band): {"creep": value[0], "tau_s": value[1]} for band, value in creeps.items()},
    }


def fit_taps(simulator):
    # vint starts on the low tap and is switched with the whole of Ci onto the high tap, the largest
    # step of the trim.
    vdd = simulator.vdd
    switch = 5e-9

    def taps(cold):
        return (f"vtap0 tap0 0 0\n"
                + hold("tap1", "tap1", 0, f"0 0 {switch} 0 {switch + 0.1e-9} {vdd}", cold))

    signals = ["v(vint)", "v(vtap_hi)", "v(vtap_lo)"]
    control = f".control\ntran 0.5n 2u 0 0.5n uic\n{recorded('fit_taps.txt', signals)}\n.endc"
    from_cold(simulator, "fit_taps", lambda cold: window_circuit(vdd, SETTLE_BAND, "0 0", taps, cold), control)
    time, (vint, _, _) = simulator.wave("fit_taps.txt", signals)
    return {"settle_tau_s": tap_tau(time, vint, switch), "step_v": float(vint[-1] - vint[0])}


def tap_tau(time, vint, switch):
    """Single time constant that is never faster than the measured recovery."""
    start, final = float(np.interp(switch, time, vint)), float(vint[-1])
    step = final - start
    if abs(step) < 0.05:
        raise FitError(f"vint moved {step:.3f} V between taps")
    remaining = (final - vint) / step
    after = time > switch
    crossings = []
    for level in (math.exp(-1), math.exp(-3)):
        inside = np.nonzero(after & (np.abs(remaining) > level))[0]
        if inside.size == 0 or inside[-1] + 1 >= time.size:
            raise FitError("vint never settles onto the high tap")
        crossings.append(time[inside[-1] + 1] - switch)
    return float(max(crossings[0], crossings[1] / 3))


# DIVIDER
def divider_deck(vdd):
    lines = [f"vsup vdd 0 {vdd}", f"vclk clks 0 pulse(0 {vdd} 1n 60p 60p 0.44n 1n)",
             "xbclk clks 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2"]
    for nsel in range(3):
        lines += [f"xdiv2_{nsel} vdd 0 clk half{nsel} div2_tspc",
                  f"xdiv_{nsel} vdd 0 half{nsel} {'vdd' if nsel & 1 else 0} {'vdd' if nsel & 2 else 0} fdiv{nsel} div8910_tspc",
                  f"xlogic{nsel} fdiv{nsel} 0 0 vdd vdd load{nsel} sky130_fd_sc_hd__inv_1"]
    lines += [".options method=trap", ".control", "tran 10p 90n 0 10p", "set wr_singlescale", "set wr_vecnames",
              "wrdata fit_divider.txt v(fdiv0) v(fdiv1) v(fdiv2)", ".endc"]
    return "\n".join(lines)


def duty_cycle(time, wave, threshold):
    rises = measure.rising_edges(time, wave, threshold)
    falls = measure.rising_edges(time, -wave, -threshold)
    rises = rises[1:]
    if rises.size < 2:
        raise FitError("the divider gave fewer than three rising edges")
    period = rises[1] - rises[0]
    after = falls[falls > rises[0]]
    if after.size == 0:
        raise FitError("the divider output never falls")
    return (after[0] - rises[0]) / period, period


def fit_divider(simulator):
    simulator.run("fit_divider", divider_deck(simulator.vdd))
    time, waves = simulator.wave("fit_divider.txt", ["v(fdiv0)", "v(fdiv1)", "v(fdiv2)"])
    duties = []
    for ratio, wave in zip((16, 18, 20), waves):
        duty, period = duty_cycle(time, wave, simulator.vdd / 2)
        if abs(period / 1e-9 - ratio) > 0.01:
            raise FitError(f"the divider counts {period / 1e-9:.2f} where {ratio} is set")
        duties.append(duty)
    return {"duty": duties}


# WHOLE FIT
def fit(header, netlist_path, vdd, corner, workdir, parts=None):
    """Parameter set of one corner from the blocks' own simulations; parts limits the blocks run."""
    parts = PARTS if parts is None else tuple(parts)
    unknown = set(parts) - set(PARTS)
    if unknown:
        raise FitError(f"no fit for {', '.join(sorted(unknown))}")
    simulator = Simulator(header, netlist_path, vdd, workdir)
    result = {"corner": corner, "vdd_v": vdd, "ref_period_s": REFERENCE_PERIOD,
              "netlist_sha256": netlist_digest(netlist_path)}
    extra = {}
    if "vco" in parts:
        vco = fit_vco(simulator)
        result["taps_v"], result["vcm_v"] = vco["taps_v"], vco["vcm_v"]
        result["vco"] = {"f_tap_hz": vco["f_tap_hz"], "kp_hz_per_v": vco["kp_hz_per_v"]}
        extra["vco"] = {key: vco[key] for key in ("measured", "band_fit_residual", "band_check_error", "kp_over_ki")}
    if "ring" in parts:
        ring = fit_ring(simulator)
        result.setdefault("vco", {}).update({key: ring[key] for key in ("settle_s", "creep", "creep_tau_s")})
        extra["ring"] = {key: ring[key] for key in ("settle_s", "settle_final_hz", "creep_at")}
    if "pumps" in parts or "pfd" in parts:
        pumps = fit_pumps(simulator)
        result["pump"] = {key: pumps[key] for key in ("ip_a", "ii_a", "rp_ohm")}
        extra["pumps"] = {key: pumps[key] for key in ("mismatch_ip_code0", "static_ii_up_over_down_code0", "dac_sum_error")}
    if "filter" in parts:
        loop_filter = fit_filter(simulator)
        result.setdefault("pump", {}).update({key: loop_filter[key] for key in ("cp_f", "cprop_f", "ci_f")})
        extra["filter"] = {"rp_step_ohm": loop_filter["rp_step_ohm"]}
    if "pfd" in parts:
        pfd = fit_pfd(simulator, pumps["ii_a"][0])
        result.setdefault("pump", {}).update(offset_s=pfd["offset_s"], reset_pulse_s=pfd["reset_pulse_s"])
        result["pfd"] = {"delay_s": pfd["delay_s"]}
        extra["pfd"] = {"fixed_charge_c": pfd["fixed_charge_c"], "ringing_c": pfd["ringing_c"], "at_code": 0}
    if "taps" in parts:
        taps = fit_taps(simulator)
        result["taps"] = {"settle_tau_s": taps["settle_tau_s"]}
        extra["taps"] = taps
    if "divider" in parts:
        result["divider"] = fit_divider(simulator)
    result["fit"] = dict(extra, cpu_s=simulator.cpu_s, cpu_by_run_s=simulator.cpu_by_run)
    if set(parts) == set(PARTS):
        parameters.validate(result)
    return result
