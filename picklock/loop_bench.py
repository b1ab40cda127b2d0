import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from picklock import measure

ROOT = Path(__file__).resolve().parent.parent
REFERENCE_PERIOD = 20e-9
DIVIDE_RATIO = 20
TARGET_MHZ = 1000.0
TARGET_BANDWIDTH = 1.6e6
UNIT_CURRENT_TIMES_RP = 0.16  # V at 1.8 V, scales with VDD
WINDOW = (0.5, 1.3)
LOOP_CYCLES = 80
SETTLED_CYCLES = 10
INITIAL_LAG = 1.5e-9
STEP = 20e-12


class BenchError(RuntimeError):
    """A simulation or measurement of this bench that failed."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


# NETLIST
def strip_subcircuits(text, names):
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept) + "\n"


def block_netlist(standins):
    text = strip_subcircuits(Path(environment("SIGNOFF_NETLIST")).read_text(), standins)
    parts = [text]
    for name in standins:
        path = ROOT / "benches" / "standin" / f"{name}.spice"
        if not path.exists():
            raise BenchError(f"no stand-in {path}")
        parts.append(path.read_text())
    for name in ("vco_core", "vco_wires", "picklock"):
        if name not in standins:
            parts.append((ROOT / "spice" / f"{name}.spice").read_text())
    return "\n".join(parts)


# NGSPICE
def run_ngspice(deck, name):
    path = Path(f"{name}.sp")
    path.write_text(deck)
    before = os.times()
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True)
    Path(f"{name}.log").write_text(result.stdout + result.stderr)
    after = os.times()
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted", result.stdout, re.I | re.M):
        raise BenchError(f"ngspice failed on {path}, see {name}.log")
    cpu = after.children_user + after.children_system - before.children_user - before.children_system
    return result.stdout, cpu


def printed(output, name):
    match = re.search(rf"^\s*{name}\s*=\s*(\S+)", output, re.M)
    if not match:
        raise BenchError(f"ngspice printed no {name}")
    try:
        value = float(match.group(1))
    except ValueError as error:
        raise BenchError(f"{name} = {match.group(1)} is not a number") from error
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    return value


def logic_sources(prefix, bits, value, vdd):
    lines = []
    for bit in range(bits):
        level = vdd if value >> bit & 1 else 0.0
        lines.append(f"v{prefix}{bit} {prefix}{bit}_s 0 {level}")
        lines.append(f"r{prefix}{bit} {prefix}{bit}_s {prefix}{bit} 1k")
    return "\n".join(lines)


# VCO PRESET
def vco_deck(header, band, vint, vprop, vdd):
    return f"""vco preset point
.include {header}
.include blocks.spice
.options method=trap xmu=0.4
vdd vdd 0 {vdd}
ven en_s 0 pwl(0 0 1n 0 1.1n {vdd})
ren en_s en 1k
{logic_sources("band", 6, band, vdd)}
vint vint_s 0 {vint}
rint vint_s vint 1k
vprop vprop_s 0 {vprop}
rprop vprop_s vprop 1k
venb enb_s 0 {vdd}
renb enb_s enb 1k
xbias vdd 0 enb iai icp vcm lo mid hi bias
xload_icp icp icp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xvco vdd 0 en band0 band1 band2 band3 band4 band5 vint vprop iai ph1 ph2 ph3 vco vco_core
xwires 0 ph1 ph2 ph3 vco vint vprop vco_wires
xdiv2 vdd 0 vco half div2_tspc
xout vdd 0 vco clk outbuf
cload clk 0 200f
.nodeset v(ph1)=0 v(ph2)={vdd} v(ph3)={vdd}
.tran {STEP} 80n 0 {STEP}
.control
run
meas tran t1 when v(vco)={vdd / 2} rise=10
meas tran t2 when v(vco)={vdd / 2} rise=30
if t2 > t1
  let f_mhz = 20e-6/(t2 - t1)
  echo "f_mhz = $&f_mhz"
end
.endc
.end
"""


def vco_frequency(header, band, vint, vprop, vdd, name):
    output, _ = run_ngspice(vco_deck(header, band, vint, vprop, vdd), name)
    return printed(output, "f_mhz")


def choose_preset(header, vdd):
    """Band whose middle sits nearest 1000 MHz, and vint for 1000 MHz in it."""
    middle = vdd / 2
    low, high = 0, 63
    seen = {}
    while low < high:
        band = (low + high + 1) // 2
        seen[band] = vco_frequency(header, band, middle, middle, vdd, f"preset_b{band}")
        if seen[band] >= TARGET_MHZ:
            low = band
        else:
            high = band - 1
    for band in (low, low + 1):
        if band <= 63 and band not in seen:
            seen[band] = vco_frequency(header, band, middle, middle, vdd, f"preset_b{band}")
    candidates = [band for band in (low, low + 1) if band in seen]
    band = min(candidates, key=lambda code: abs(seen[code] - TARGET_MHZ))

    volts = np.linspace(WINDOW[0], WINDOW[1], 5)
    curve = np.array([vco_frequency(header, band, v, middle, vdd, f"preset_v{index}")
                      for index, v in enumerate(volts)])
    if not np.all(np.diff(curve) > 0):
        raise BenchError(f"band {band} does not tune upwards with vint: {curve}")
    if not curve[0] <= TARGET_MHZ <= curve[-1]:
        raise BenchError(f"band {band} spans {curve[0]:.1f} to {curve[-1]:.1f} MHz, not 1000 MHz")
    vint = float(np.interp(TARGET_MHZ, curve, volts))

    below = vco_frequency(header, band, vint, middle - 0.1, vdd, "preset_kp_low")
    above = vco_frequency(header, band, vint, middle + 0.1, vdd, "preset_kp_high")
    kp = (above - below) / 0.2
    ki = float(np.polyfit(volts, curve, 1)[0])
    if kp <= 0:
        raise BenchError(f"vprop gain is {kp:.1f} MHz/V")
    return band, vint, kp, ki


def trim_code(kp_mhz_per_volt, vdd):
    ip_rp = 2 * math.pi * DIVIDE_RATIO * TARGET_BANDWIDTH / (kp_mhz_per_volt * 1e6)
    code = round(ip_rp / (UNIT_CURRENT_TIMES_RP * vdd / 1.8) - 8)
    return min(max(code, 0), 31)


# CLOSED LOOP
def loop_deck(header, vdd, band, vint, trim, reference_delay, pump_on, stop, record):
    return f"""picklock closed loop
.include {header}
.include blocks.spice
.options method=trap xmu=0.4
vsupply supply 0 {vdd}
rsupply supply supply_r 1
lsupply supply_r supply_l 0.5n
vsense supply_l vdd 0
vbench vbench 0 {vdd}

vref ref_s 0 pulse(0 {vdd} {reference_delay} 60p 60p {REFERENCE_PERIOD / 2 - 60e-12} {REFERENCE_PERIOD})
xref ref_s 0 0 vbench vbench ref_in sky130_fd_sc_hd__buf_2
ven_bias en_bias_s 0 {vdd}
ren_bias en_bias_s en_bias 1k
ven_vco en_vco_s 0 pwl(0 0 1n 0 1.1n {vdd})
ren_vco en_vco_s en_vco 1k
ven_pump en_pump_s 0 pwl(0 0 {pump_on} 0 {pump_on + 0.1e-9} {vdd})
ren_pump en_pump_s en_pump 1k
{logic_sources("band", 6, band, vdd)}
{logic_sources("nsel", 2, 2, vdd)}
{logic_sources("iptrim", 5, trim, vdd)}
{logic_sources("cal_force", 1, 0, vdd)}
{logic_sources("cal_tap", 2, 1, vdd)}

xpll vdd 0 ref_in clk_out fdiv en_bias en_vco en_pump
+ band0 band1 band2 band3 band4 band5 nsel0 nsel1
+ iptrim0 iptrim1 iptrim2 iptrim3 iptrim4 cal_force0 cal_tap0 cal_tap1 picklock
cclk clk_out 0 200f
xlogic fdiv 0 0 vbench vbench fdiv_load sky130_fd_sc_hd__inv_1

.ic v(xpll.vint)={vint}
.nodeset v(xpll.ph1)=0 v(xpll.ph2)={vdd} v(xpll.ph3)={vdd}
.tran {STEP} {stop} 0 {STEP}
.control
run
set wr_singlescale
set wr_vecnames
wrdata {record} v(ref_in) v(fdiv) v(xpll.vint) v(xpll.vprop) v(vdd) i(vsense)
rusage all
.endc
.end
"""


def edges(record, vdd):
    names = ["v(ref_in)", "v(fdiv)", "v(xpll.vint)", "v(xpll.vprop)", "v(vdd)", "i(vsense)"]
    time_axis, columns = measure.read_wrdata(record, names)
    return time_axis, dict(zip(names, columns))


def main():
    header = environment("SIGNOFF_HEADER")
    vdd = float(environment("SIGNOFF_VDD"))
    os.chdir(environment("SIGNOFF_DIR"))
    # Blocks swapped for their behavioural stand-ins while the loop is brought up in steps.
    # The sign-off configuration never sets this.
    standins = [name for name in os.environ.get("PICKLOCK_STANDINS", "").split(",") if name]
    Path("blocks.spice").write_text(block_netlist(standins))

    band, vint, kp, ki = choose_preset(header, vdd)
    trim = trim_code(kp, vdd)
    print(f"preset_band = {band}")
    print(f"preset_vint_v = {vint:.4f}")
    print(f"preset_kp_mhz_per_v = {kp:.2f}")
    print(f"preset_ki_mhz_per_v = {ki:.2f}")
    print(f"iptrim_code = {trim}")

    # Open-loop pass: where the divider's edges fall once the ring has started.
    run_ngspice(loop_deck(header, vdd, band, vint, trim, 1.0, 1.0, 70e-9, "open.txt"), "open")
    time_axis, waves = edges("open.txt", vdd)
    divider = measure.rising_edges(time_axis, waves["v(fdiv)"], vdd / 2)
    divider = divider[divider > 40e-9]
    if divider.size == 0:
        raise BenchError("the divider gives no edge after 40 ns with the loop open")
    first = divider[0]

    # Closed loop: the reference lags the divider by INITIAL_LAG from its first edge.
    reference_delay = first + INITIAL_LAG - 0.15e-9
    stop = first + (LOOP_CYCLES + 0.5) * REFERENCE_PERIOD
    output, cpu = run_ngspice(
        loop_deck(header, vdd, band, vint, trim, reference_delay, first - 2e-9, stop, "loop.txt"), "loop")
    time_axis, waves = edges("loop.txt", vdd)

    reference = measure.rising_edges(time_axis, waves["v(ref_in)"], vdd / 2)
    divider = measure.rising_edges(time_axis, waves["v(fdiv)"], vdd / 2)
    divider = divider[divider > first - REFERENCE_PERIOD / 2]
    cycle_times, errors = measure.phase_error(reference, divider, REFERENCE_PERIOD)
    if errors.size < LOOP_CYCLES - 2:
        raise BenchError(f"only {errors.size} reference cycles were paired")
    deviation, mean = measure.settled_deviation(errors, SETTLED_CYCLES)
    start, stop_window = cycle_times[-SETTLED_CYCLES], cycle_times[-1]
    power = measure.window_power(time_axis, waves["v(vdd)"], waves["i(vsense)"], start, stop_window)

    np.savetxt("phase_error.txt", np.column_stack([cycle_times, errors]), header="time error")
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"locked_error_ps = {deviation * 1e12:.2f}")
    print(f"locked_mean_error_ps = {mean * 1e12:.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vint_final_v = {waves['v(xpll.vint)'][-1]:.4f}")
    print(f"loop_cycles = {errors.size}")
    steps = re.search(r"Transient timepoints\s*=\s*(\d+)", output)
    print(f"loop_timepoints = {steps.group(1) if steps else 'unknown'}")
    print(f"loop_cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
