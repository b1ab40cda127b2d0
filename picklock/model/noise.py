import argparse
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from picklock import measure, netlist
from picklock.model import loop, params as parameters
from picklock.model.events import DIVIDE_RATIOS, on_frequency_vint
from picklock.netlist import levels

JITTER_BAND = (10e3, 25e6)
PLOT_BAND = (10e3, 100e6)
SPECTRUM_POINTS = 241

# RING RUNS
STEP = 5e-12
SETTLE_CYCLES = 15
BASE_CYCLES = 15
KICKS = 32                  # alternately on ph1 (an inverter stage) and ph3 (the NAND stage); 48 read 0.4% more at tt
KICK_SPACING = 4            # cycles between kicks
KICK_CHARGE = 5e-15         # about 1.5% of the node's charge swing at the bands in use
KICK_WIDTH = 8e-12
KICK_EDGE = 2e-12
FROZEN_POINTS = 12
HOLD_OHM = 1.0
BIAS_STEP_CURRENT = 0.15e-6  # into a mirror gate, about 10 mV through the 71 kOhm filter resistor
MIRROR_STEP_CURRENT = 1.5e-6  # beside each stage mirror, 1% of i1 and i2

NOISE_SWEEP = "dec 3 1e3 4e9 1"  # the summary count makes ngspice keep each device's part
BASEBAND_SWEEP = "dec 3 1e3 2e8 1"
ERROR_LINE = re.compile(r"\berror\b|simulation interrupted|aborted|timestep too small|singular matrix", re.I)

RING_SIGNALS = ("ph1", "ph2", "ph3", "pbias", "nbias", "gy", "sink")
BIAS_NETS = {"vdd", "vss", "iai", "nbias", "pbias", "pdio"}
MIRROR_NET = re.compile(r"^xs(\d)[._](gy|sink)$")
SOURCES = ("vco", "ai_bias", "pumps", "rp", "bias")


class NoiseError(RuntimeError):
    """A simulation or measurement of the jitter estimate that failed."""


# NGSPICE
def check_output(text, name):
    for line in text.splitlines():
        if ERROR_LINE.search(line):
            raise NoiseError(f"ngspice reported an error in {name}: {line.strip()}")


def run_ngspice(deck, name, workdir):
    workdir = Path(workdir)
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n")
    path = workdir / f"{name}.sp"
    path.write_text(deck)
    before = os.times()
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir, capture_output=True, text=True)
    except OSError as error:
        raise NoiseError(f"cannot run ngspice: {error}") from error
    after = os.times()
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode} on {name}, see {name}.log")
    check_output(result.stdout + result.stderr, name)
    return after.children_user + after.children_system - before.children_user - before.children_system


def read_raw(path):
    """Vectors of an ASCII rawfile, by name."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    head, marker, body = text.partition("Values:\n")
    fields = dict(re.findall(r"^(No\. Variables|No\. Points|Flags):\s*(.+)$", head, re.M))
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
        names = re.search(r"^Variables:\n(.*)", head, re.M | re.S).group(1).splitlines()
    except (KeyError, ValueError, AttributeError):
        raise NoiseError(f"{path} has no rawfile header") from None
    names = [line.split()[1] for line in names if line.strip()]
    complex_values = "complex" in fields.get("Flags", "")
    tokens = body.split()
    if not marker or len(names) != count or len(tokens) != points * (count + 1):
        raise NoiseError(f"{path} does not hold {points} points of {count} vectors")
    try:
        table = []
        for point in range(points):
            row = tokens[point * (count + 1) + 1:(point + 1) * (count + 1)]
            if complex_values:
                table.append([complex(*map(float, value.split(","))) for value in row])
            else:
                table.append([float(value) for value in row])
    except (ValueError, TypeError):
        raise NoiseError(f"{path} holds a value that is not a number") from None
    table = np.array(table).T
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path} holds a value that is not finite")
    return dict(zip(names, table))


def device_noise(vectors):
    """Output noise power (V^2/Hz) of each device, without its component vectors."""
    names = [name for name in vectors if name.startswith("onoise") and name != "onoise_spectrum"]
    totals = {}
    for name in names:
        if any(name != other and name.startswith(other) and name[len(other)] in "._" for other in names):
            continue
        path = re.sub(r"^[a-z]\.", "", name[len("onoise"):].lstrip("._"))
        totals[path] = vectors[name]
    if not totals:
        raise NoiseError("the noise run lists no device contributions")
    return vectors["frequency"], totals


def group_noise(totals, pattern, exclude=None):
    chosen = [value for path, value in totals.items()
              if pattern.search(path) and not (exclude and exclude.search(path))]
    if not chosen:
        raise NoiseError(f"no device matches {pattern.pattern}")
    return np.sum(chosen, axis=0)


# CORE NETS AND DEVICES
# The core may be its hierarchical schematic or the flat extraction of its layout, which keeps the
# schematic's net names with the stage's dot turned into an underscore and renumbers the devices.
# Nets and device groups are therefore found by connection.
def core_names(text):
    """Probe nodes and noise groups of vco_core, as the netlist at hand holds it."""
    try:
        devices = netlist.flatten(netlist.subcircuits(text), "vco_core")
    except netlist.NetlistError as error:
        raise NoiseError(str(error)) from error
    nets = {net for _, terminals, _, _ in devices for net in terminals}
    mirrors, bias, by_stage = [], [], {}
    for path, terminals, _, _ in devices:
        # The body is left out, because an extraction may name the substrate apart.
        if all(net in BIAS_NETS for net in (terminals[:-1] if len(terminals) > 2 else terminals)):
            bias.append(path)
            continue
        if len(terminals) != 4 or terminals[1] not in ("pbias", "nbias"):
            continue
        match = MIRROR_NET.match(terminals[0]) or MIRROR_NET.match(terminals[2])
        if match:
            mirrors.append(path)
            by_stage.setdefault((int(match[1]), match[2]), []).append(path)
    stage_nets = {}
    for stage in (1, 2, 3):
        for kind in ("gy", "sink"):
            named = [net for net in nets if MIRROR_NET.match(net) and MIRROR_NET.match(net).groups() == (str(stage), kind)]
            if len(named) != 1 or (stage, kind) not in by_stage:
                raise NoiseError(f"vco_core has no single {kind} net with its mirror in stage {stage}")
            stage_nets[(stage, kind)] = "xvco." + named[0]

    def group(paths):
        return re.compile(r"^xvco\.(" + "|".join(re.escape(path) for path in paths) + r")\.")

    return {
        "gy": stage_nets[(1, "gy")], "sink": stage_nets[(1, "sink")],
        "gy_nets": [stage_nets[(stage, "gy")] for stage in (1, 2, 3)],
        "sink_nets": [stage_nets[(stage, "sink")] for stage in (1, 2, 3)],
        "mirrors": group(mirrors),
        "own": group([path for path, _, _, _ in devices if path not in mirrors and path not in bias]),
        "mirror_i1": group(by_stage[(1, "gy")]),
        "mirror_i2": group(by_stage[(1, "sink")]),
    }


# RING DECKS
def ring_circuit(header, blocks, vdd, band, vint, vprop, enable):
    # The ring runs alone with its bias, tap loads and held control voltages. Bench resistors are
    # noiseless so that only the IP's devices appear in the noise runs.
    return f"""* ring
.include {header}
.include {blocks}
vdd vdd 0 {vdd}
ven en_s 0 {enable}
ren en_s en 1k noisy=0
venb enb_s 0 {vdd}
renb enb_s enb 1k noisy=0
{levels("band", 6, band, vdd, noiseless=True)}
vint vint_s 0 {vint}
rint vint_s vint 1k noisy=0
vprop vprop_s 0 {vprop}
rprop vprop_s vprop 1k noisy=0
xbias vdd 0 enb iai icp vcm lo mid hi bias
xload_icp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco vdd 0 en band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco vco_core
xruns 0 vco vint vprop vco_runs
xdiv2 vdd 0 vco half div2_tspc
xmmd_buffer vdd 0 vco 0 mmd_clock mmd_buffer
xout vdd 0 vco clk outbuf
cload clk 0 200f
"""


def transient_deck(circuit, vdd, stop, extra, record, names):
    return f"""ring transient
{circuit}
{extra}
.options method=trap
.nodeset v(ph1)=0 v(ph2)={vdd} v(ph3)={vdd}
.tran {STEP} {stop} 0 {STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {record} v(ph1) v(ph2) v(ph3) v(xvco.pbias) v(xvco.nbias) v({names["gy"]}) v({names["sink"]})
.endc
.end
"""


def kick_source(times, charge, node):
    current = charge / (KICK_WIDTH - KICK_EDGE)
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + KICK_EDGE:.6e} {current:.6e}",
                   f"{start + KICK_WIDTH - KICK_EDGE:.6e} {current:.6e}", f"{start + KICK_WIDTH:.6e} 0"]
    return f"ikick_{node} 0 {node} pwl(" + " ".join(points) + ")"


# RING MEASUREMENTS
def crossings(time, wave, level):
    """Rising crossings of level, linearly interpolated."""
    below = wave[:-1] < level
    index = np.nonzero(below & (wave[1:] >= level))[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def period_of(edges, start, stop):
    chosen = edges[(edges >= start) & (edges <= stop)]
    if len(chosen) < 4:
        raise NoiseError(f"the ring gave {len(chosen)} edges between {start:.3g} s and {stop:.3g} s")
    return float(np.polyfit(np.arange(len(chosen)), chosen, 1)[0])


def kick_shift(edges, kick_time, period):
    """Time shift (s) of the edges that a kick at kick_time leaves, positive when they come later.

    The edges from two and a half cycles before to three and a half after are fitted with one period,
    a slow drift and a step at the kick. The cycle after the kick is left out while its swing recovers.
    """
    window = (edges > kick_time - 2.5 * period) & (edges < kick_time + 3.5 * period)
    window &= ~((edges > kick_time) & (edges < kick_time + 1.3 * period))
    chosen = edges[window]
    after = (chosen > kick_time).astype(float)
    if after.sum() < 2 or len(chosen) - after.sum() < 2:
        raise NoiseError(f"too few edges about the kick at {kick_time:.4g} s")
    count = np.round((chosen - chosen[0]) / period)
    design = np.column_stack([np.ones_like(count), count, count ** 2, after])
    solution = np.linalg.lstsq(design, chosen, rcond=None)[0]
    return float(solution[3])


def isf_samples(edges, kick_times, charge, period):
    """Kick phases (cycles after a rising edge) and phase shifts per charge (rad/C)."""
    phases, sensitivities = [], []
    for kick in kick_times:
        before = edges[edges <= kick]
        if not len(before):
            raise NoiseError(f"no edge before the kick at {kick:.4g} s")
        centre = kick + KICK_WIDTH / 2
        phases.append(((centre - before[-1]) / period) % 1.0)
        sensitivities.append(-2 * math.pi * kick_shift(edges, kick, period) / period / charge)
    order = np.argsort(phases)
    return np.array(phases)[order], np.array(sensitivities)[order]


def periodic(phases, values, grid):
    return np.interp(grid, phases, values, period=1.0)


def isf_figures(phases, sensitivities, qmax):
    grid = (np.arange(360) + 0.5) / 360
    gamma = periodic(phases, sensitivities, grid) * qmax
    return float(np.sqrt(np.mean(gamma ** 2))), float(np.mean(gamma))


# NOISE DECKS
def frozen_deck(circuit, vdd, points, mirror_holds, bias_weights):
    """Ring held at points of its cycle, then the bias mirrors at their mean drain voltages."""
    # Sparse rather than KLU, because KLU breaks .noise. Each point's operating point starts from gmin
    # stepping, because a plain first Newton pass threw a varactor's inner node into the kit's cosh
    # overflow at ff on the merged core.
    lines = [f"noise along the cycle\n{circuit}", ".options sparse noopiter"]
    for node in (1, 2, 3):
        lines += [f"vh{node} h{node} 0 dc {points[0][node - 1]} ac 0",
                  f"rh{node} ph{node} h{node} {HOLD_OHM} noisy=0"]
    for name, node, volts in mirror_holds:
        lines += [f"v{name} {name}_s 0 dc {volts}", f"r{name} {node} {name}_s 1e12 noisy=0"]
    # The FM sense node sums the mirror gates weighted by the ring's measured sensitivities, so its
    # noise is the frequency noise (Hz^2/Hz) with the correlation of the two gates kept.
    lines += [f"efp fmp 0 xvco.pbias 0 {bias_weights[0]:.6e}",
              f"efn fm fmp xvco.nbias 0 {bias_weights[1]:.6e}",
              "iac 0 ph1 dc 0 ac 0", "vnin nin 0 dc 0 ac 1", "rnin nin 0 1k noisy=0",
              ".control", "set sqrnoise", "set filetype=ascii"]
    for index, point in enumerate(points):
        for node in (1, 2, 3):
            lines.append(f"alter vh{node} dc = {point[node - 1]:.6f}")
        for node in (1, 2, 3):
            lines += [f"noise v(ph{node}) vnin {NOISE_SWEEP}", "setplot previous",
                      f"write frozen_{index}_{node}.raw", "destroy all"]

    # Node capacitance of ph1 at mid-rail, with its neighbours held.
    lines += [f"alter vh{node} dc = {vdd / 2:.6f}" for node in (2, 3)]
    lines += ["alter rh1 = 1e12", "alter iac acmag = 1", "ac lin 1 1e9 1e9", "write node_ac.raw", "destroy all",
              "alter iac acmag = 0", f"alter rh1 = {HOLD_OHM}"]

    # Mirror drains held at their mean voltages over the cycle.
    for name, node, _ in mirror_holds:
        lines += [f"alter r{name} = {HOLD_OHM}", f"noise v({node}) vnin {BASEBAND_SWEEP}",
                  "setplot previous", f"write mirror_{name}.raw", "destroy all", f"alter r{name} = 1e12"]
    lines += [f"noise v(fm) vnin {BASEBAND_SWEEP}", "setplot previous", "write bias_fm.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(header, netlist, vdd, vcm, vint, iptrim):
    # Both pumps with their bias, the outputs held at the locked voltages through noiseless resistors.
    # Each output is measured with up and down both on, as in the reset pulse, and both off. Sparse
    # rather than KLU, because KLU breaks .noise.
    return f"""pump noise at the locked point
.include {header}
.include {netlist}
.options sparse
vdd vdd 0 {vdd}
venb enb_s 0 {vdd}
renb enb_s en_bias 1k noisy=0
venp enp_s 0 {vdd}
renp enp_s en_pump 1k noisy=0
{levels("iptrim", 5, iptrim, vdd, noiseless=True)}
vcal cal_s 0 0
rcal cal_s cal_force 1k noisy=0
vtap0 tap0 0 0
vtap1 tap1 0 {vdd}
vup up_s 0 {vdd}
rup up_s up 1k noisy=0
vupb upb_s 0 0
rupb upb_s upb 1k noisy=0
vdn dn_s 0 {vdd}
rdn dn_s dn 1k noisy=0
vdnb dnb_s 0 0
rdnb dnb_s dnb 1k noisy=0
xbias vdd 0 en_bias iai icp vcm vtap_lo vtap_mid vtap_hi bias
xload_iai iai iai 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xprop vdd 0 en_pump up upb dn dnb icp iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force vcm vprop iint pump_prop
xint vdd 0 en_pump up upb dn dnb iint cal_force tap0 tap1 vtap_lo vtap_mid vtap_hi vint pump_int
vhp hp 0 {vcm}
rhp vprop hp {HOLD_OHM} noisy=0
vhi hi 0 {vint}
rhi vint hi {HOLD_OHM} noisy=0
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0
.control
set sqrnoise
set filetype=ascii
noise v(vprop) vnin {BASEBAND_SWEEP}
setplot previous
write pump_on_prop.raw
destroy all
noise v(vint) vnin {BASEBAND_SWEEP}
setplot previous
write pump_on_int.raw
destroy all
alter vup dc = 0
alter vupb dc = {vdd}
alter vdn dc = 0
alter vdnb dc = {vdd}
noise v(vprop) vnin {BASEBAND_SWEEP}
setplot previous
write pump_off_prop.raw
destroy all
noise v(vint) vnin {BASEBAND_SWEEP}
setplot previous
write pump_off_int.raw
.endc
.end
"""


# SPECTRA
def loglog(frequency, values, grid):
    values = np.maximum(np.asarray(values, dtype=float), 1e-300)
    return np.exp(np.interp(np.log(grid), np.log(frequency), np.log(values)))


def integrate_jitter(frequency, l_dbc, carrier_hz, band=JITTER_BAND):
    """RMS jitter (s) of a single-sideband phase noise L(f) in dBc/Hz, integrated over band."""
    frequency = np.asarray(frequency, dtype=float)
    l_dbc = np.asarray(l_dbc, dtype=float)
    if frequency.ndim != 1 or len(frequency) != len(l_dbc) or len(frequency) < 2:
        raise NoiseError("the spectrum needs matching frequency and L(f) arrays")
    if not np.all(np.isfinite(l_dbc)) or not np.all(np.diff(frequency) > 0):
        raise NoiseError("the spectrum is not finite or its frequencies do not rise")
    if frequency[0] > band[0] * (1 + 1e-9) or frequency[-1] < band[1] * (1 - 1e-9):
        raise NoiseError("the spectrum does not cover the integration band")
    grid = np.geomspace(band[0], band[1], 4001)
    phase_psd = 2 * loglog(frequency, 10 ** (l_dbc / 10), grid)
    return math.sqrt(np.trapezoid(phase_psd, grid)) / (2 * math.pi * carrier_hz)


def sum_sources(jitter_by_source):
    """Total of independent sources, summed in power."""
    values = list(jitter_by_source.values())
    if not values or not all(isinstance(v, (int, float)) and math.isfinite(v) and v >= 0 for v in values):
        raise NoiseError("every source needs a finite jitter")
    return math.sqrt(sum(v * v for v in values))


def ring_effective(sensitivity, psd_baseband, psd_carrier):
    """Phase noise factor of one node: baseband noise through the mean of the effective ISF, and the
    noise about the harmonics, taken at the carrier, through the rest of its mean square."""
    weight = np.sqrt(psd_baseband) * sensitivity[:, None]
    mean = np.mean(weight, axis=0)
    square = np.mean(sensitivity ** 2 * psd_carrier)
    carrier_mean = np.mean(sensitivity * np.sqrt(psd_carrier))
    return mean ** 2 + max(square - carrier_mean ** 2, 0.0)


# ESTIMATE
def ring_record(workdir, name, names):
    probes = ["v(ph1)", "v(ph2)", "v(ph3)", "v(xvco.pbias)", "v(xvco.nbias)", f"v({names['gy']})", f"v({names['sink']})"]
    try:
        time, waves = measure.read_wrdata(Path(workdir) / f"{name}.txt", probes)
    except measure.MeasureError as error:
        raise NoiseError(str(error)) from error
    return {"time": time, **dict(zip(RING_SIGNALS, waves))}


def window_figures(record, vdd, start, stop):
    edges = crossings(record["time"], record["ph1"], vdd / 2)
    period = period_of(edges, start, stop)
    inside = (record["time"] >= start) & (record["time"] <= stop)
    return {"edges": edges, "period": period,
            "pbias": float(np.mean(record["pbias"][inside])), "nbias": float(np.mean(record["nbias"][inside]))}


def estimate(header, netlist_path, vdd, params, nsel, band, iptrim, workdir, open_loop_gain=None):
    """Random jitter estimate of the locked loop, by source (model estimate)."""
    if open_loop_gain is None:
        open_loop_gain = loop.open_loop_gain
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    header, netlist_path = (Path(name).resolve() for name in (header, netlist_path))
    for path in (header, netlist_path):
        if not path.is_file():
            raise NoiseError(f"no file {path}")
    parameters.validate(params)
    carrier = DIVIDE_RATIOS[nsel] / params["ref_period_s"]
    vint = on_frequency_vint(params, nsel, band)
    constants = loop.constants(params, nsel, band, iptrim, vint)
    vprop = params["vcm_v"]
    cpu = 0.0

    # FREE-RUNNING RING AND ITS SENSITIVITIES
    blocks = workdir / "blocks.spice"
    blocks.write_text(netlist.netlist_text(netlist_path))
    names = core_names(blocks.read_text())
    circuit = ring_circuit(header, blocks.resolve(), vdd, band, vint, vprop, f"pwl(0 0 0.1n 0 0.2n {vdd})")
    expected = 1 / carrier
    start, stop = SETTLE_CYCLES * expected, (SETTLE_CYCLES + BASE_CYCLES) * expected
    steps = {
        "base": "",
        "pbias": f"ibias_p 0 xvco.pbias {BIAS_STEP_CURRENT}",
        "nbias": f"ibias_n 0 xvco.nbias {BIAS_STEP_CURRENT}",
        "i1": "\n".join(f"imirror1_{k} vdd {net} {MIRROR_STEP_CURRENT}" for k, net in enumerate(names["gy_nets"], 1)),
        "i2": "\n".join(f"imirror2_{k} {net} 0 {MIRROR_STEP_CURRENT}" for k, net in enumerate(names["sink_nets"], 1)),
    }
    figures, records = {}, {}
    for name, extra in steps.items():
        cpu += run_ngspice(transient_deck(circuit, vdd, stop + 2 * expected, extra, f"ring_{name}.txt", names),
                           f"ring_{name}", workdir)
        records[name] = ring_record(workdir, f"ring_{name}", names)
        figures[name] = window_figures(records[name], vdd, start, stop)
    base = figures["base"]
    period = base["period"]
    frequency = {name: 1 / item["period"] for name, item in figures.items()}
    shift = {name: frequency[name] - frequency["base"] for name in frequency}
    # A step on nbias also moves pbias through the PMOS diode's feed, so both gate gains are solved
    # together. The mirror current gain is shared equally by the three stages.
    gate = np.array([[figures[n]["pbias"] - base["pbias"], figures[n]["nbias"] - base["nbias"]]
                     for n in ("pbias", "nbias")])
    if abs(np.linalg.det(gate)) < 1e-12:
        raise NoiseError(f"the mirror gates did not move apart under the injected currents: {gate}")
    gate_gain = np.linalg.solve(gate, [shift["pbias"], shift["nbias"]])
    mirror_gain = [shift["i1"] / (3 * MIRROR_STEP_CURRENT), shift["i2"] / (3 * MIRROR_STEP_CURRENT)]

    # IMPULSE SENSITIVITY
    edges = base["edges"]
    first = edges[edges >= (SETTLE_CYCLES + 2) * expected][0]
    kick_times = first + np.arange(KICKS) * (KICK_SPACING + 1 / KICKS) * period
    kicked = {"ph1": kick_times[0::2], "ph3": kick_times[1::2]}
    isf_stop = kick_times[-1] + 5 * period
    sources = "\n".join(kick_source(times, KICK_CHARGE, node) for node, times in kicked.items())
    cpu += run_ngspice(transient_deck(circuit, vdd, isf_stop, sources, "ring_isf.txt", names), "ring_isf", workdir)
    isf_record = ring_record(workdir, "ring_isf", names)
    isf = {}
    for node, times in kicked.items():
        node_edges = crossings(isf_record["time"], isf_record[node], vdd / 2)
        isf[node] = isf_samples(node_edges, times, KICK_CHARGE, period)
    phases, sensitivities = isf["ph1"]

    # FROZEN POINTS
    # The ring is held at points of its own waveform rather than driven stage by stage, so every
    # stage sees the input and load that it has in the cycle. Internal nodes settle to their DC.
    record = records["base"]
    cycle_start = edges[edges >= start][0]
    point_times = cycle_start + np.arange(FROZEN_POINTS) / FROZEN_POINTS * period
    points = [[float(np.interp(t, record["time"], record[f"ph{node}"])) for node in (1, 2, 3)]
              for t in point_times]
    delays = [0.0]
    for node in (2, 3):
        node_edges = crossings(record["time"], record[f"ph{node}"], vdd / 2)
        delays.append(float(((node_edges[node_edges >= cycle_start][0] - cycle_start) / period) % 1.0))
    inside = (record["time"] >= start) & (record["time"] <= stop)
    mirror_holds = [("hgy", names["gy"], float(np.mean(record["gy"][inside]))),
                    ("hsink", names["sink"], float(np.mean(record["sink"][inside])))]
    swing = float(np.ptp(record["ph1"][inside]))
    cpu += run_ngspice(frozen_deck(ring_circuit(header, blocks.resolve(), vdd, band, vint, vprop, vdd),
                                   vdd, points, mirror_holds, gate_gain), "frozen", workdir)

    node_ac = read_raw(workdir / "node_ac.raw")
    admittance = 1 / node_ac["v(ph1)"][0]
    node_capacitance = float(admittance.imag / (2 * math.pi * 1e9))
    qmax = node_capacitance * swing
    gamma_rms, gamma_dc = isf_figures(phases, sensitivities, qmax)
    nand_gamma_rms, nand_gamma_dc = isf_figures(*isf["ph3"], qmax)

    grid = np.geomspace(PLOT_BAND[0], PLOT_BAND[1], SPECTRUM_POINTS)
    omega = 2 * math.pi * grid
    ring_phase = np.zeros_like(grid)
    mirror_white = np.zeros_like(grid)
    for node in (1, 2, 3):
        baseband, at_carrier, mirror_at_carrier = [], [], []
        for index in range(FROZEN_POINTS):
            sweep, totals = device_noise(read_raw(workdir / f"frozen_{index}_{node}.raw"))
            own = group_noise(totals, names["own"]) / HOLD_OHM ** 2
            mirrors = group_noise(totals, names["mirrors"]) / HOLD_OHM ** 2
            baseband.append(loglog(sweep, own, grid))
            at_carrier.append(float(loglog(sweep, own, [1 / period])[0]))
            mirror_at_carrier.append(float(loglog(sweep, mirrors, [1 / period])[0]))
        phase_grid = (np.arange(FROZEN_POINTS) / FROZEN_POINTS - delays[node - 1]) % 1.0
        # ph2 is an inverter stage like ph1, so it takes the ISF of ph1 shifted by its delay.
        weights = periodic(*isf["ph3" if node == 3 else "ph1"], phase_grid)
        ring_phase += ring_effective(weights, np.array(baseband), np.array(at_carrier)) / omega ** 2

        # The mirrors' noise about the harmonics goes through the ISF here, and their baseband noise
        # through the frequency sensitivity below, so neither part is counted twice.
        mirror_white += ring_effective(weights, np.zeros((FROZEN_POINTS, 1)), np.array(mirror_at_carrier)) / omega ** 2

    # ACTIVE-INDUCTOR BIAS AS FREQUENCY NOISE
    sweep, totals = device_noise(read_raw(workdir / "bias_fm.raw"))
    fm = loglog(sweep, np.sum(list(totals.values()), axis=0), grid)
    for (name, node, _), gain, group in zip(mirror_holds, mirror_gain, (names["mirror_i1"], names["mirror_i2"])):
        sweep, totals = device_noise(read_raw(workdir / f"mirror_{name}.raw"))
        own = group_noise(totals, group) / HOLD_OHM ** 2
        fm += 3 * gain ** 2 * loglog(sweep, own, grid)
    bias_phase = fm / grid ** 2 + mirror_white

    # PUMPS, RP AND BIAS
    cpu += run_ngspice(pump_deck(header, netlist_path, vdd, params["vcm_v"], vint, iptrim), "pumps", workdir)
    duty = params["pump"]["reset_pulse_s"] / params["ref_period_s"]
    groups = {"pumps": re.compile(r"^x(prop\.(?!xrp\b)|int\.)"), "rp": re.compile(r"^xprop\.xrp\b"),
              "bias": re.compile(r"^xbias\.")}
    impedance = constants["rp_ohm"] / (1 + 1j * omega * constants["rp_ohm"] * constants["cprop_f"])
    transfer = {"prop": (constants["kp_hz_per_v"] * np.abs(impedance) / grid) ** 2,
                "int": (constants["ki_hz_per_v"] / (omega * constants["ci_f"] * grid)) ** 2}
    loop_phase = {name: np.zeros_like(grid) for name in groups}
    for node in ("prop", "int"):
        states = {}
        for state in ("on", "off"):
            sweep, totals = device_noise(read_raw(workdir / f"pump_{state}_{node}.raw"))
            states[state] = {name: loglog(sweep, group_noise(totals, pattern) / HOLD_OHM ** 2, grid)
                             if any(pattern.search(path) for path in totals) else np.zeros_like(grid)
                             for name, pattern in groups.items()}
        for name in groups:
            current = duty * states["on"][name] + (1 - duty) * states["off"][name]
            loop_phase[name] += current * transfer[node]

    # CLOSED LOOP
    gain = np.asarray(open_loop_gain(params, nsel, band, iptrim, grid))
    vco_shaping = np.abs(1 / (1 + gain)) ** 2
    open_phase = {"vco": ring_phase, "ai_bias": bias_phase, **loop_phase}
    closed_phase = {name: psd * vco_shaping for name, psd in open_phase.items()}
    l_dbc = {name: 10 * np.log10(psd / 2) for name, psd in closed_phase.items()}
    l_dbc["total"] = 10 * np.log10(sum(closed_phase.values()) / 2)
    by_source = {name: integrate_jitter(grid, l_dbc[name], carrier) * 1e12 for name in SOURCES}
    free_running = 10 * np.log10((ring_phase + bias_phase) / 2)
    own_only = 10 * np.log10(ring_phase / 2)
    return {
        "note": "model estimate from simulated sensitivities and device noise, not a noise simulation",
        "corner": params["corner"],
        "rj_rms_ps": sum_sources(by_source),
        "by_source": by_source,
        "carrier_hz": carrier,
        "ring_hz": 1 / period,
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "qmax_c": qmax,
        "node_capacitance_f": node_capacitance,
        "swing_v": swing,
        "nand_gamma_rms": nand_gamma_rms,
        "nand_gamma_dc": nand_gamma_dc,
        "isf": {node: {"phase_cycles": value[0].tolist(), "rad_per_c": value[1].tolist()}
                for node, value in isf.items()},
        "gate_gain_hz_per_v": [float(x) for x in gate_gain],
        "mirror_gain_hz_per_a": [float(x) for x in mirror_gain],
        "vco_l_1mhz_dbc": float(np.interp(6.0, np.log10(grid), free_running)),
        "vco_own_l_1mhz_dbc": float(np.interp(6.0, np.log10(grid), own_only)),
        "cpu_s": cpu,
        "spectra": {"frequency_hz": grid.tolist(),
                    "l_dbc_hz": {name: value.tolist() for name, value in l_dbc.items()},
                    "free_running_vco_dbc_hz": free_running.tolist()},
    }


# COMMAND LINE
def environment(name):
    value = os.environ.get(name)
    if not value:
        raise NoiseError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m picklock.model.noise")
    parser.add_argument("params")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--iptrim", type=int, required=True)
    parser.add_argument("--nsel", type=int, default=2)
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR", "build/noise/run"))
    parser.add_argument("--spectrum", help="JSON file for the spectra")
    arguments = parser.parse_args(argv)
    try:
        result = estimate(environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                          float(environment("SIGNOFF_VDD")), parameters.load(arguments.params),
                          arguments.nsel, arguments.band, arguments.iptrim, arguments.workdir)
    except (NoiseError, parameters.ParameterError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if arguments.spectrum:
        saved = {"note": "generated by picklock/model/noise.py; " + result["note"],
                 **{key: value for key, value in result.items() if key != "note"}}
        Path(arguments.spectrum).write_text(json.dumps(saved, indent=1) + "\n")
    print(f"rj_rms_ps = {result['rj_rms_ps']:.3f}")
    for name, value in result["by_source"].items():
        print(f"rj_{name}_ps = {value:.3f}")
    for name in ("gamma_rms", "gamma_dc", "nand_gamma_rms", "nand_gamma_dc", "vco_l_1mhz_dbc", "vco_own_l_1mhz_dbc", "ring_hz", "cpu_s"):
        print(f"{name} = {result[name]:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
