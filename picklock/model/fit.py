import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

from picklock import measure
from picklock.model import params as parameters
from picklock.transistor_loop import initial_conditions, read_state

ROOT = Path(__file__).resolve().parents[2]
REFERENCE_PERIOD = 20e-9
MEASURED_BANDS = (0, 6, 12, 20, 32, 44, 63)
GAIN_BANDS = (0, 12, 32, 63)
CHECK_BAND = 26
PROP_STEP = 0.1           # V either side of vcm for Kp
TRIM_CODES = (0, 1, 2, 4, 8, 16, 31)
RP_STEP = 0.05            # V either side of vcm for Rp
AC_FREQUENCY = 10e6
OFFSET_STEP = 60e-12      # divider shift either side of aligned for the offset
SETTLE_BAND = 32
SETTLE_TOLERANCE = 0.005
SETTLE_RUN = 600e-9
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
        (self.workdir / ".spiceinit").write_text("set num_threads=1\n")
        (self.workdir / "fit_blocks.spice").write_text(block_netlist(Path(netlist_path).read_text()))

    def run(self, name, body):
        deck = f"{name}\n.include {self.header}\n.include fit_blocks.spice\n{body}\n.end\n"
        (self.workdir / f"{name}.sp").write_text(deck)
        before = os.times()
        result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.workdir, capture_output=True, text=True)
        after = os.times()
        self.cpu_s += after.children_user + after.children_system - before.children_user - before.children_system
        (self.workdir / f"{name}.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise FitError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
        check_output(result.stdout + result.stderr, name)
        return result.stdout

    def wave(self, name, names):
        return measure.read_wrdata(self.workdir / name, names)


def block_netlist(netlist):
    # Levels above the listed cells come from the project's own files, unless the netlist holds them.
    parts = [netlist]
    for name in ("vco_core", "vco_wires"):
        if not re.search(rf"^\s*\.subckt\s+{name}\s", netlist, re.I | re.M):
            parts.append((ROOT / "spice" / f"{name}.spice").read_text())
    return "\n".join(parts)


def levels(prefix, bits, value, vdd, suffix=""):
    lines = []
    for bit in range(bits):
        level = vdd if value >> bit & 1 else 0.0
        lines.append(f"v{prefix}{bit}{suffix} {prefix}{bit}{suffix}_s 0 {level}")
        lines.append(f"r{prefix}{bit}{suffix} {prefix}{bit}{suffix}_s {prefix}{bit}{suffix} 1k")
    return "\n".join(lines)


def bands_of(codes):
    return " ".join(f"band{bit}_{codes}" for bit in range(6))


# VCO
def vco_points(band):
    if band == CHECK_BAND:
        return [(band, "mid", 0.0)]
    points = [(band, tap, 0.0) for tap in ("lo", "mid", "hi")]
    if band in GAIN_BANDS:
        points += [(band, "mid", -PROP_STEP), (band, "mid", PROP_STEP)]
    return points


def vco_deck(vdd, band, points, step, stop, record):
    lines = [
        ".options method=trap xmu=0.4",
        ".options noopiter gminsteps=0 srcsteps=100 rshunt=1e12",
        f"vsup vdd 0 {vdd}",
        f"ven enin 0 pulse(0 {vdd} 0.2n 50p 50p 1 2)",
        "xen enin 0 0 vdd vdd en_vco sky130_fd_sc_hd__buf_2",
        levels("band", 6, band, vdd),
    ]
    names = []
    for k, (_, tap, shift) in enumerate(points):
        # Each ring has its own bias, and its controls copy that bias's tap and vcm.
        lines += [
            f"xbias{k} vdd 0 vdd iai{k} icp{k} vcm{k} lo{k} mid{k} hi{k} bias",
            f"xicp{k} icp{k} icp{k} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58",
            f"eint{k} vinta{k} 0 {tap}{k} 0 1",
            f"rint{k} vinta{k} vint{k} 200",
            f"eprop{k} vpropa{k} 0 vcm{k} 0 1",
            f"vshift{k} vpropb{k} vpropa{k} {shift}",
            f"rprop{k} vpropb{k} vprop{k} 200",
            f"xvco{k} vdd 0 en_vco {' '.join(f'band{bit}' for bit in range(6))} vint{k} vprop{k} iai{k} "
            f"ph1_{k} ph2_{k} ph3_{k} vco{k} vco_core",
            f"xwires{k} 0 ph1_{k} ph2_{k} ph3_{k} vco{k} vint{k} vprop{k} vco_wires",
            f"xdiv{k} vdd 0 vco{k} half{k} div2_tspc",
            f"cpre{k} half{k} 0 10f",
            f"xout{k} vdd 0 vco{k} clk{k} outbuf",
            f"cload{k} clk{k} 0 200f",
            f".nodeset v(ph1_{k})=0 v(ph2_{k})={vdd} v(ph3_{k})={vdd}",
        ]
        names.append(f"v(vco{k})")
    saved = names + ["v(lo0)", "v(mid0)", "v(hi0)", "v(vcm0)"]
    lines += [
        f".save {' '.join(saved)}",
        ".control",
        f"tran {step:.4e} {stop:.4e} 0 {step:.4e}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {record} {' '.join(saved)}",
        ".endc",
    ]
    return "\n".join(lines), saved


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
    step = 1 / (50 * fastest)
    stop = 1e-9 + 8 / slowest
    for attempt in range(3):
        record = f"fit_vco_b{band}.txt"
        body, saved = vco_deck(simulator.vdd, band, points, step, stop, record)
        simulator.run(f"fit_vco_b{band}", body)
        time, columns = simulator.wave(record, saved)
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
            # 1/f grows by at most about 4% a code, so the next band is no faster than this one.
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
def pump_core(vdd, en_vco="0", bands="0 0 0 0 0 0", cal_force=0.0, taps="0 0"):
    return f"""vsup vdd 0 {vdd}
ven_bias en_bias_s 0 {vdd}
ren_bias en_bias_s en_bias 1k
ven_pump en_pump_s 0 {vdd}
ren_pump en_pump_s en_pump 1k
vcal cal_force_s 0 {cal_force}
rcal cal_force_s cal_force 1k
xbias vdd 0 en_bias iai icp vcm vtap_lo vtap_mid vtap_hi bias
xprop vdd 0 en_pump up upb dn dnb icp iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force vcm vprop iint pump_prop
xint vdd 0 en_pump up upb dn dnb iint cal_force {taps} vtap_lo vtap_mid vtap_hi vint pump_int
xvco vdd 0 {en_vco} {bands} vint vprop iai ph1 ph2 ph3 vco vco_core
xwires 0 ph1 ph2 ph3 vco vint vprop vco_wires
.nodeset v(ph1)=0 v(ph2)={vdd} v(ph3)={vdd}
* Plain Newton, gmin stepping and coarse source stepping overshoot the varactors' inner node until
* the model's cosh overflows, so the operating point is found by source stepping alone, in fine steps.
.options noopiter gminsteps=0 srcsteps=100 rshunt=1e12
"""


def static_inputs(vdd, code=0):
    lines = [f"viptrim{bit} iptrim{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(5)]
    lines += ["vup up 0 0", f"vupb upb 0 {vdd}", "vdn dn 0 0", f"vdnb dnb 0 {vdd}"]
    return "\n".join(lines)


def pump_dc_deck(vdd):
    body = [
        ".options method=trap xmu=0.4",
        pump_core(vdd),
        static_inputs(vdd),
        # Both outputs are held by sources that follow vcm and the middle tap, and read the pump currents.
        "eprop propa 0 vcm 0 1", "vshift propa propb 0", "vmprop vprop propb 0",
        "eint inta 0 vtap_mid 0 1", "vmint vint inta 0",
        ".control",
    ]
    states = {"up": (vdd, 0, 0, vdd), "dn": (0, vdd, vdd, 0)}
    for code in TRIM_CODES:
        for bit in range(5):
            body.append(f"alter viptrim{bit} dc = {vdd if code >> bit & 1 else 0}")
        for state, (up, upb, dn, dnb) in states.items():
            body += [f"alter vup dc = {up}", f"alter vupb dc = {upb}", f"alter vdn dc = {dn}", f"alter vdnb dc = {dnb}",
                     "op", f"let ip = i(vmprop)", f"let ii = i(vmint)",
                     f"echo ip_{state}_{code} = $&ip", f"echo ii_{state}_{code} = $&ii", "destroy all"]
    body += ["alter vup dc = 0", "alter vupb dc = " + str(vdd), "alter vdn dc = 0", "alter vdnb dc = " + str(vdd)]
    for sign, label in ((1, "plus"), (-1, "minus")):
        body += [f"alter vshift dc = {sign * RP_STEP}", "op", "let ir = i(vmprop)",
                 f"echo ir_{label} = $&ir", "destroy all"]
    body.append(".endc")
    return "\n".join(body)


def dac_table(measured):
    # The DAC is binary, so the bits measured one at a time give every code; code 31 checks the sum.
    zero = measured[0]
    weights = [measured[1 << bit] - zero for bit in range(5)]
    table = [zero + sum(w for bit, w in enumerate(weights) if code >> bit & 1) for code in range(32)]
    return table, table[31] / measured[31] - 1


def fit_pumps(simulator):
    output = simulator.run("fit_pumps", pump_dc_deck(simulator.vdd))
    names = [f"{kind}_{state}_{code}" for code in TRIM_CODES for state in ("up", "dn") for kind in ("ip", "ii")]
    values = printed(output, names + ["ir_plus", "ir_minus"], "fit_pumps")
    ip = {code: (values[f"ip_up_{code}"] - values[f"ip_dn_{code}"]) / 2 for code in TRIM_CODES}
    ii = {code: (values[f"ii_up_{code}"] - values[f"ii_dn_{code}"]) / 2 for code in TRIM_CODES}
    if min(ip.values()) <= 0 or min(ii.values()) <= 0:
        raise FitError("a pump current flows the wrong way")
    ip_table, ip_error = dac_table(ip)
    ii_table, ii_error = dac_table(ii)
    rp = 2 * RP_STEP / (values["ir_plus"] - values["ir_minus"])
    if rp <= 0:
        raise FitError(f"Rp reads {rp:.3g} Ohm")
    return {
        "ip_a": ip_table,
        "ii_a": ii_table,
        "rp_ohm": rp,
        "mismatch_ip_code0": values["ip_up_0"] / -values["ip_dn_0"] - 1,
        "mismatch_ii_code0": values["ii_up_0"] / -values["ii_dn_0"] - 1,
        "dac_sum_error": max(abs(ip_error), abs(ii_error)),
    }


# LOOP FILTER
def filter_deck(vdd):
    # vint and vprop are driven by small-signal sources on their operating points, and the currents
    # give the admittances. A second copy without the ring tells the wells and wiring from the filter.
    return f"""{pump_core(vdd)}
{static_inputs(vdd)}
eint inta 0 vtap_mid 0 1
vacint vint inta dc 0 ac 0
eprop propa 0 vcm 0 1
vacprop vprop propa dc 0 ac 1

xbias_b vdd 0 en_bias iai_b icp_b vcm_b lo_b mid_b hi_b bias
xiai_b iai_b iai_b 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprop_b vdd 0 en_pump up upb dn dnb icp_b iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force vcm_b vprop_b iint_b pump_prop
xint_b vdd 0 en_pump up upb dn dnb iint_b cal_force 0 0 lo_b mid_b hi_b vint_b pump_int
eint_b inta_b 0 mid_b 0 1
vacint_b vint_b inta_b dc 0 ac 0
eprop_b propa_b 0 vcm_b 0 1
vacprop_b vprop_b propa_b dc 0 ac 1
.control
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let yprop = -i(vacprop)
let yprop_bare = -i(vacprop_b)
let gp = real(yprop)
let cprop = imag(yprop) / (2 * pi * {AC_FREQUENCY})
let cbare = imag(yprop_bare) / (2 * pi * {AC_FREQUENCY})
echo g_prop = $&gp
echo c_prop = $&cprop
echo c_prop_bare = $&cbare
destroy all
alter vacprop ac = 0
alter vacprop_b ac = 0
alter vacint ac = 1
ac lin 1 {AC_FREQUENCY} {AC_FREQUENCY}
let yint = -i(vacint)
let cint = imag(yint) / (2 * pi * {AC_FREQUENCY})
echo c_int = $&cint
.endc
"""


def fit_filter(simulator):
    output = simulator.run("fit_filter", filter_deck(simulator.vdd))
    values = printed(output, ["g_prop", "c_prop", "c_prop_bare", "c_int"], "fit_filter")
    if not 0 < values["c_prop_bare"] <= values["c_prop"] or values["c_int"] <= 0:
        raise FitError(f"filter capacitances make no sense: {values}")
    return {
        "cp_f": values["c_prop_bare"],
        "cprop_f": values["c_prop"] - values["c_prop_bare"],
        "ci_f": values["c_int"],
        "rp_ac_ohm": 1 / values["g_prop"],
    }


# PHASE DETECTOR AND OFFSET
def pulse_train(name, node, vdd, edges, rise=60e-12, width=REFERENCE_PERIOD / 2):
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge:.6e} 0", f"{edge + rise:.6e} {vdd}", f"{edge + width:.6e} {vdd}", f"{edge + width + rise:.6e} 0"]
    return f"v{name} {node} 0 pwl({' '.join(points)})"


def pfd_deck(vdd, start, shifts):
    reference = [start + k * REFERENCE_PERIOD for k in range(len(shifts))]
    divider = [edge + shift for edge, shift in zip(reference, shifts)]
    windows = []
    for k in range(len(shifts)):
        begin = reference[k] - 2e-9
        windows.append(f"meas tran q{k} integ i(vhold) from={begin:.6e} to={begin + REFERENCE_PERIOD:.6e}")
        windows.append(f"echo q_{k} = $&q{k}")
    half = vdd / 2
    return f"""{pump_core(vdd)}
.options method=trap xmu=0.4
{chr(10).join(f"viptrim{bit} iptrim{bit} 0 0" for bit in range(5))}
{pulse_train("refs", "refs", vdd, reference)}
{pulse_train("divs", "divs", vdd, divider)}
xbref refs 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2
xbdiv divs 0 0 vdd vdd div sky130_fd_sc_hd__buf_2
xpfd vdd 0 ref div up upb dn dnb pfd
eprop propa 0 vcm 0 1
vmprop vprop propa 0
* vint is held through 100 Ohm, because trap integration rings on a capacitor pinned by a source.
* That is short against the cycle, so each cycle's charge has left Ci before the next is counted.
ehold holda 0 vtap_mid 0 1
vhold holda holdb 0
rhold holdb vint 100
.control
tran 10p {reference[-1] + REFERENCE_PERIOD - 2e-9:.6e} 0 10p
{chr(10).join(windows)}
meas tran delay trig v(ref) val={half} td={reference[-1] - 1e-9:.6e} rise=1 targ v(up) val={half} td={reference[-1] - 1e-9:.6e} rise=1
meas tran width trig v(up) val={half} td={reference[-1] - 1e-9:.6e} rise=1 targ v(up) val={half} td={reference[-1] - 1e-9:.6e} fall=1
echo pfd_delay = $&delay
echo up_width = $&width
.endc
"""


def fit_pfd(simulator):
    # The first cycle only clears the PFD; the next two straddle the aligned point.
    shifts = (0.0, -OFFSET_STEP, OFFSET_STEP, 0.0)
    output = simulator.run("fit_pfd", pfd_deck(simulator.vdd, 5e-9, shifts))
    values = printed(output, ["q_1", "q_2", "pfd_delay", "up_width"], "fit_pfd")
    # i(vhold) counts current from the tap into vint, so a pump charging vint reads negative.
    early, late = -values["q_1"], -values["q_2"]
    slope = (late - early) / (2 * OFFSET_STEP)
    if slope <= 0:
        raise FitError(f"the integral pump's charge does not rise with the divider's lag: {early:.3g}, {late:.3g} C")
    # Locked where the net charge is zero. A lagging divider charges vint, so the zero lies at -q/slope.
    offset = -(early + late) / 2 / slope
    return {
        "offset_s": offset,
        "delay_s": values["pfd_delay"],
        "reset_pulse_s": values["up_width"],
        "integral_slope_a": slope,
    }


# RING START AND TAPS
def window_circuit(vdd, band, en_vco, tap_schedule, cold=False):
    bands = " ".join(f"band{bit}" for bit in range(6))
    circuit = pump_core(vdd, "en_vco", bands, vdd, "tap0 tap1")
    if cold:
        circuit = circuit.replace(f"vsup vdd 0 {vdd}", f"vsup vdd 0 pwl(0 0 {SUPPLY_RAMP} {vdd})", 1)
        circuit = circuit.replace(f"ven_bias en_bias_s 0 {vdd}",
                                  f"ven_bias en_bias_s 0 pwl(0 0 {BIAS_ON} 0 {BIAS_ON + 0.1e-9} {vdd})", 1)
    return f"""{circuit}
.options method=trap xmu=0.4
{levels("band", 6, band, vdd)}
{static_inputs(vdd)}
ven_vco en_vco_s 0 {en_vco}
ren_vco en_vco_s en_vco 1k
xdiv2 vdd 0 vco half div2_tspc
xdiv8910 vdd 0 half 0 vdd fdiv div8910_tspc
xout vdd 0 vco clk outbuf
cload clk 0 200f
{tap_schedule}
"""


def biased_state(simulator, name, band, taps):
    # The cal switches make the operating point fragile (the varactor model's cosh overflows on some
    # taps), so the window runs start from the last point of a cold start with the ring held off. The
    # bias gets the sequencer's own wait, because it is still settling when the ring starts.
    vdd = simulator.vdd
    body = f"""{window_circuit(vdd, band, 0, taps, cold=True)}
.control
tran 2n {BIAS_ON + BIAS_WAIT} 0 2n uic
set filetype=ascii
write {name}_state.raw
.endc
"""
    simulator.run(f"{name}_bias", body)
    return initial_conditions(read_state(simulator.workdir / f"{name}_state.raw"))


def window_deck(vdd, band, en_vco, tap_schedule, conditions, stop, step, record, signals):
    return f"""{window_circuit(vdd, band, en_vco, tap_schedule)}
{conditions}
.control
tran {step} {stop} 0 {step} uic
set wr_singlescale
set wr_vecnames
wrdata {record} {signals}
.endc
"""


def fit_ring(simulator):
    vdd = simulator.vdd
    start = 2e-9
    enable = f"pwl(0 0 {start} 0 {start + 0.1e-9} {vdd})"
    taps = f"vtap0 tap0 0 {vdd}\nvtap1 tap1 0 0"
    conditions = biased_state(simulator, "fit_ring", SETTLE_BAND, taps)
    body = window_deck(vdd, SETTLE_BAND, enable, taps, conditions, SETTLE_RUN, "40p", "fit_ring.txt", "v(vco)")
    simulator.run("fit_ring", body)
    time, (wave,) = simulator.wave("fit_ring.txt", ["v(vco)"])
    edges = measure.rising_edges(time, wave, vdd / 2)
    if edges.size < 100:
        raise FitError(f"the ring gave {edges.size} edges in 360 ns")
    times, frequencies = measure.cycle_frequency(edges, 4)
    final = np.mean(frequencies[-40:])
    outside = np.nonzero(np.abs(frequencies / final - 1) > SETTLE_TOLERANCE)[0]
    if outside.size and outside[-1] + 1 >= times.size - 40:
        raise FitError(f"the ring is still {100 * (frequencies[0] / final - 1):.1f}% off at the end of the run")
    settle = times[outside[-1] + 1] - start if outside.size else times[0] - start
    return {"settle_s": float(settle), "settle_final_hz": float(final)}


def fit_taps(simulator):
    # vint starts on the low tap and is switched with the whole of Ci onto the high tap, the largest
    # step of the trim.
    vdd = simulator.vdd
    switch = 5e-9
    taps = f"vtap0 tap0 0 pwl(0 0 {switch} 0 {switch + 0.1e-9} 0)\nvtap1 tap1 0 pwl(0 0 {switch} 0 {switch + 0.1e-9} {vdd})"
    conditions = biased_state(simulator, "fit_taps", SETTLE_BAND, "vtap0 tap0 0 0\nvtap1 tap1 0 0")
    body = window_deck(vdd, SETTLE_BAND, 0, taps, conditions, 2e-6, "0.5n", "fit_taps.txt",
                       "v(vint) v(vtap_hi) v(vtap_lo)")
    simulator.run("fit_taps", body)
    time, (vint, high, low) = simulator.wave("fit_taps.txt", ["v(vint)", "v(vtap_hi)", "v(vtap_lo)"])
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
    result = {"corner": corner, "vdd_v": vdd, "ref_period_s": REFERENCE_PERIOD}
    extra = {}
    if "vco" in parts:
        vco = fit_vco(simulator)
        result["taps_v"], result["vcm_v"] = vco["taps_v"], vco["vcm_v"]
        result["vco"] = {"f_tap_hz": vco["f_tap_hz"], "kp_hz_per_v": vco["kp_hz_per_v"]}
        extra["vco"] = {key: vco[key] for key in ("measured", "band_fit_residual", "band_check_error", "kp_over_ki")}
    if "ring" in parts:
        ring = fit_ring(simulator)
        result.setdefault("vco", {})["settle_s"] = ring["settle_s"]
        extra["ring"] = ring
    if "pumps" in parts:
        pumps = fit_pumps(simulator)
        result["pump"] = {key: pumps[key] for key in ("ip_a", "ii_a", "rp_ohm")}
        extra["pumps"] = {key: pumps[key] for key in ("mismatch_ip_code0", "mismatch_ii_code0", "dac_sum_error")}
    if "filter" in parts:
        loop_filter = fit_filter(simulator)
        result.setdefault("pump", {}).update({key: loop_filter[key] for key in ("cp_f", "cprop_f", "ci_f")})
        extra["filter"] = {"rp_ac_ohm": loop_filter["rp_ac_ohm"]}
    if "pfd" in parts:
        pfd = fit_pfd(simulator)
        result.setdefault("pump", {}).update(offset_s=pfd["offset_s"], reset_pulse_s=pfd["reset_pulse_s"])
        result["pfd"] = {"delay_s": pfd["delay_s"]}
        extra["pfd"] = {"integral_slope_a": pfd["integral_slope_a"]}
    if "taps" in parts:
        taps = fit_taps(simulator)
        result["taps"] = {"settle_tau_s": taps["settle_tau_s"]}
        extra["taps"] = taps
    if "divider" in parts:
        result["divider"] = fit_divider(simulator)
    result["fit"] = dict(extra, cpu_s=simulator.cpu_s)
    if set(parts) == set(PARTS):
        parameters.validate(result)
    return result
