import json
import math
import os
import sys
from pathlib import Path

import cocotb
import numpy as np

from picklock import logic_harness, measure, regs
from picklock.model import fit, loop
from picklock.model import params as parameters
from picklock.netlist import netlist_digest

RATIOS = (16, 18, 20)
PHASES = 8
REFERENCE_PERIOD = fit.REFERENCE_PERIOD

# The sequencer's search and trim, as in ctrl_sequencer
FIRST_BAND = 32
SEARCH_CYCLES = 64
TRIM_CYCLES = 256
LOW_MOST = 254
HIGH_LEAST = 258
COUNT_MARGIN = 0.05       # counts either side of the two that a window can read
COUNTING = (logic_harness.SEARCH_WAIT, logic_harness.SEARCH_COUNT, logic_harness.LOW_WAIT,
            logic_harness.LOW_COUNT, logic_harness.HIGH_WAIT, logic_harness.HIGH_COUNT)
TAP_NAMES = ("lo", "mid", "hi")

# The ring's start and the taps' settling are not fitted here, because the ring's run alone costs as
# much as the rest. They are taken as settled at once. The sequencer's windows open 440 ns after
# en_vco and 120 ns after a tap switch, against at most about 100 ns and 11 ns in the whole fit, so
# neither moves a count.
SETTLED_AT_ONCE = 1e-12
PFD_CYCLES = 3


class BandwidthError(RuntimeError):
    """A bandwidth bench run that failed or gave no usable figure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BandwidthError(f"{name} is not set")
    return value


# COUNTS
def window_counts(frequency_hz, ratio, cycles):
    """fdiv counts that a window of reference cycles can read at a steady frequency, by its phase."""
    expected = cycles * REFERENCE_PERIOD * frequency_hz / ratio
    return list(range(math.floor(expected - COUNT_MARGIN), math.ceil(expected + COUNT_MARGIN) + 1))


def search_finals(middle_hz, ratio, band=FIRST_BAND, bit=5):
    """Bands at which the search can end, trying every count a window can read; middle_hz(band) measures."""
    finals = set()
    cleared = {count <= SEARCH_CYCLES for count in window_counts(middle_hz(band), ratio, SEARCH_CYCLES)}
    for clear in sorted(cleared):
        chosen = band & ~(1 << bit) if clear else band
        if bit == 0:
            finals.add(chosen)
        else:
            finals |= search_finals(middle_hz, ratio, chosen | 1 << (bit - 1), bit - 1)
    return finals


def check_moves(low_hz, high_hz, ratio, band):
    """Bands that the window check can move to from a band, by the counts at its low and high taps."""
    low = window_counts(low_hz, ratio, TRIM_CYCLES)
    high = window_counts(high_hz, ratio, TRIM_CYCLES)
    moves = []
    if max(low) > LOW_MOST and band < 63:
        moves.append(band + 1)
    if min(high) < HIGH_LEAST and band > 0:
        moves.append(band - 1)
    return moves


# RING FREQUENCIES
class Rings:
    """The ring's frequency at the bands and points asked for, each point measured once.

    Every point is a deck of its own, because rings at different frequencies in one deck cut each
    other's time steps, and five of them cost about twice as much as five decks of one."""

    def __init__(self, simulator):
        self.simulator = simulator
        self.points = {}
        self.taps = None

    @property
    def middle(self):
        return {band: value for (band, tap, shift), value in self.points.items() if tap == "mid" and shift == 0}

    @property
    def whole(self):
        return sorted(band for band in self.middle
                      if (band, "lo", 0.0) in self.points and (band, "hi", 0.0) in self.points)

    def guess(self, band):
        # 1/f is near linear in the code, and the bank adds at most about 4% a code.
        middle = self.middle
        if not middle:
            return 0.5e9, 2.5e9
        codes = sorted(middle)
        periods = [1 / middle[code] for code in codes]
        if len(codes) > 1 and codes[0] <= band <= codes[-1]:
            period = float(np.interp(band, codes, periods))
        else:
            nearest = min(codes, key=lambda code: abs(code - band))
            period = periods[codes.index(nearest)] * (1 + 0.04 * max(0, band - nearest)) / (1 + 0.04 * max(0, nearest - band))
        return 0.7 / period, 1.35 / period

    def frequency(self, band, tap, shift=0.0):
        key = (band, tap, shift)
        if key in self.points:
            return self.points[key]
        slowest, fastest = self.guess(band)
        signals = fit.vco_signals([key])
        step = 1 / (50 * fastest)
        stop = 1e-9 + 8 / slowest
        name = f"bw_vco_b{band}_{tap}" + (f"_{'plus' if shift > 0 else 'minus'}" if shift else "")
        # The point starts from cold starts shared as in the whole fit: the band's own ring at the low
        # tap, moved by what the tap and shift change in band 0's ring. A cold start of each point
        # took 111 of the fit's 290 s of CPU at tt, and the shared ones 63 of 217 s.
        state = fit.vco_cold_state(fit.vco_cold_rings(self.simulator, band, [key]), band, [key])
        for _ in range(3):
            control = f".save {' '.join(signals)}\n.control\ntran {step:.4e} {stop:.4e} 0 {step:.4e} uic\n"
            control += fit.recorded(f"{name}.txt", signals) + "\n.endc"
            fit.from_state(self.simulator, name, lambda cold: fit.vco_circuit(self.simulator.vdd, band, [key], cold),
                           control, state)
            time, columns = self.simulator.wave(f"{name}.txt", signals)
            frequency = fit.ring_frequency(time, columns[0], self.simulator.vdd / 2)
            if frequency:
                if frequency * step > 1 / 40:
                    step = 1 / (50 * frequency)
                    continue
                if self.taps is None:
                    self.taps = [float(column[0]) for column in columns[1:]]
                self.points[key] = frequency
                return frequency
            stop *= 2
        raise BandwidthError(f"band {band}: the ring gave too few edges or too coarse a step after three runs")

    def middle_hz(self, band):
        return self.frequency(band, "mid")

    def row(self, band):
        row = [self.frequency(band, tap) for tap in TAP_NAMES]
        if not row[0] < row[1] < row[2]:
            raise BandwidthError(f"band {band} does not tune upwards from the low tap to the high tap")
        return row

    def kp(self, band):
        kp = (self.frequency(band, "mid", fit.PROP_STEP) - self.frequency(band, "mid", -fit.PROP_STEP)) / (2 * fit.PROP_STEP)
        if kp <= 0:
            raise BandwidthError(f"band {band}: vprop gain {kp:.3g} Hz/V is not positive")
        return kp


def middle_gain(rings, band):
    """The integral gain at the middle tap, from the band's three taps."""
    return fit.integral_gain(rings.taps[:3], rings.row(band), rings.taps[1])


def visited_bands(rings):
    """Bands at which the search and the window check can end, at each ratio and every count."""
    finals = {}
    for nsel, ratio in enumerate(RATIOS):
        ends = set()
        for band in sorted(search_finals(rings.middle_hz, ratio)):
            row = rings.row(band)
            ends.add(band)
            for moved in check_moves(row[0], row[2], ratio, band):
                rings.row(moved)
                ends.add(moved)
        finals[nsel] = sorted(ends)
    return finals


def proportional_gains(rings, bands):
    """Kp of each band: measured at one band of each run of neighbours, and carried to the others by
    its ratio to the integral gain, which moves little with the band (as in the whole fit)."""
    gains = {}
    for band in sorted(bands):
        measured = [code for code in gains if abs(code - band) <= 2 and gains[code][1]]
        if measured:
            source = min(measured, key=lambda code: abs(code - band))
            ratio = gains[source][0] / middle_gain(rings, source)
            gains[band] = (ratio * middle_gain(rings, band), False)
        else:
            gains[band] = (rings.kp(band), True)
    return {band: value for band, (value, _) in gains.items()}


# PARTIAL PARAMETER SET
def stand_in_rows(rings, gains):
    """f_tap_hz and kp_hz_per_v of all 64 bands; a band not measured copies a measured one.

    Before Kp is measured every band gets 1 Hz/V, because vprop is held at vcm until the release."""
    whole = rings.whole
    if not whole:
        raise BandwidthError("no band was measured at its three taps")
    middle = rings.middle
    rows, kps = [], []
    for band in range(64):
        nearest = min(whole, key=lambda code: (abs(code - band), code))
        row = rings.row(nearest)
        if band in whole:
            rows.append(rings.row(band))
        elif band in middle:
            # The search counts only at the middle tap, so the other two keep the measured band's shape.
            rows.append([value * middle[band] / row[1] for value in row])
        else:
            rows.append(list(row))
        kps.append(gains[min(gains, key=lambda code: (abs(code - band), code))] if gains else 1.0)
    return rows, kps


def pfd_timing(simulator):
    """The PFD's delay and reset pulse, from a few aligned cycles of the fit's own circuit."""
    vdd = simulator.vdd
    reference = [5e-9 + k * REFERENCE_PERIOD for k in range(PFD_CYCLES)]
    half, last = vdd / 2, f"{reference[-1] - 1e-9:.6e}"
    control = "\n".join([
        ".control", f"tran 20p {reference[-1] + REFERENCE_PERIOD - 2e-9:.6e} 0 20p uic",
        f"meas tran delay trig v(ref) val={half} td={last} rise=1 targ v(up) val={half} td={last} rise=1",
        f"meas tran width trig v(up) val={half} td={last} rise=1 targ v(up) val={half} td={last} fall=1",
        "echo pfd_delay = $&delay", "echo up_width = $&width", ".endc"])
    output = fit.from_cold(simulator, "bw_pfd", lambda cold: fit.pfd_circuit(vdd, reference, reference, cold), control)
    values = fit.printed(output, ["pfd_delay", "up_width"], "bw_pfd")
    if not 0 < values["pfd_delay"] < REFERENCE_PERIOD / 2 or not 0 < values["up_width"] < REFERENCE_PERIOD / 2:
        raise BandwidthError(f"the PFD reads {values['pfd_delay']:.3g} s of delay and {values['up_width']:.3g} s "
                             "of reset pulse")
    return values["pfd_delay"], values["up_width"]


def partial_fit(header, netlist, vdd, corner, workdir):
    """The parts of the model that the search, the trim and the linear loop read, fitted fresh."""
    simulator = fit.Simulator(header, netlist, vdd, workdir)
    rings = Rings(simulator)
    finals = visited_bands(rings)
    pumps = fit.fit_pumps(simulator)
    loop_filter = fit.fit_filter(simulator)
    delay, reset_pulse = pfd_timing(simulator)
    divider = fit.fit_divider(simulator)
    params = {
        "note": f"bandwidth bench at corner {corner}: bands {rings.whole} at three taps, "
                f"{sorted(set(rings.middle) - set(rings.whole))} at the middle tap, the rest copied; the ring's "
                "start, the taps' settling and the static offset are stand-ins",
        "corner": corner, "vdd_v": vdd, "ref_period_s": REFERENCE_PERIOD,
        "netlist_sha256": netlist_digest(netlist),
        "taps_v": rings.taps[:3], "vcm_v": rings.taps[3],
        "vco": {"settle_s": SETTLED_AT_ONCE, "creep": [0.0] * 64, "creep_tau_s": [SETTLED_AT_ONCE] * 64},
        "pump": {"ip_a": pumps["ip_a"], "ii_a": pumps["ii_a"], "rp_ohm": pumps["rp_ohm"],
                 "cp_f": loop_filter["cp_f"], "cprop_f": loop_filter["cprop_f"], "ci_f": loop_filter["ci_f"],
                 "offset_s": 0.0, "reset_pulse_s": reset_pulse},
        "pfd": {"delay_s": delay},
        "taps": {"settle_tau_s": SETTLED_AT_ONCE},
        "divider": {"duty": divider["duty"]},
        "fit": {"search_finals": finals},
    }
    params["vco"]["f_tap_hz"], params["vco"]["kp_hz_per_v"] = stand_in_rows(rings, {})
    parameters.validate(params)
    return params, rings


def with_gains(params, rings, bands):
    """The set with Kp measured for the bands that the RTL chose."""
    gains = proportional_gains(rings, bands)
    result = json.loads(json.dumps(params))
    result["vco"]["f_tap_hz"], result["vco"]["kp_hz_per_v"] = stand_in_rows(rings, gains)
    result["fit"]["kp_measured_bands"] = sorted(band for band in gains if (band, "mid", fit.PROP_STEP) in rings.points)
    result["fit"].update(cpu_s=rings.simulator.cpu_s, cpu_by_run_s=rings.simulator.cpu_by_run)
    return parameters.validate(result)


# THE RTL'S SEARCH AND TRIM
async def calibration(dut, params, nsel, phase_s):
    run = await logic_harness.open_loop(dut, params, nsel, ring_delay=phase_s)
    visits = set()

    def record(closed, controls):
        if closed.states[-1] in COUNTING:
            visits.add((controls["band"], controls["cal_tap"]))
        return controls

    run.adjust = record
    await logic_harness.calibrate(run)
    status = await logic_harness.bus_read(dut, regs.STATUS)
    low_high = await logic_harness.bus_read(dut, regs.COUNT_TRIM)
    result = {
        "band": await logic_harness.bus_read(dut, regs.BAND),
        "iptrim": await logic_harness.bus_read(dut, regs.TRIM),
        "released": bool(run.states) and run.states[-1] == logic_harness.RUN,
        "cal_fail": bool(status & regs.STATUS_CAL_FAIL_MASK),
        "count_search": await logic_harness.bus_read(dut, regs.COUNT_SEARCH),
        "count_low": low_high & 0xFFF,
        "count_high": low_high >> 16 & 0xFFF,
        "visits": sorted(visits),
    }
    await run.stop()
    return result


@cocotb.test()
async def calibrations(dut):
    jobs = json.loads(Path(os.environ["PICKLOCK_LOGIC_JOBS"]).read_text())
    results = [await calibration(dut, job["params"], job["nsel"], job["phase_s"]) for job in jobs]
    Path(os.environ["PICKLOCK_LOGIC_RESULTS"]).write_text(json.dumps(results))


def release_phases():
    return [REFERENCE_PERIOD * k / PHASES for k in range(PHASES)]


def rtl_settings(params, rings, work):
    """(nsel, band, iptrim) that the RTL chooses at every ratio and release phase."""
    runs = [(nsel, phase) for nsel in range(len(RATIOS)) for phase in release_phases()]
    jobs = [{"kind": "calibration", "params": params, "nsel": nsel, "phase_s": phase} for nsel, phase in runs]
    try:
        results = logic_harness.simulate(jobs, work, test_module="picklock.model.bandwidth")
    except logic_harness.HarnessError as error:
        raise BandwidthError(str(error)) from error
    settings = []
    for (nsel, phase), result in zip(runs, results):
        where = f"N = {RATIOS[nsel]}, ring delayed {phase * 1e9:.2f} ns"
        if result["cal_fail"] or not result["released"]:
            raise BandwidthError(f"calibration did not release the loop at {where}")
        for band, tap in result["visits"]:
            measured = rings.whole if tap != 1 else rings.middle
            if band not in measured:
                raise BandwidthError(f"the RTL counted band {band} at the {TAP_NAMES[tap]} tap at {where}, "
                                     "which this fit did not measure there")
        if result["band"] not in rings.whole:
            raise BandwidthError(f"the RTL chose band {result['band']} at {where}, which was not fitted whole")
        settings.append((nsel, int(result["band"]), int(result["iptrim"])))
    return runs, results, settings


def run():
    start = measure.cpu_seconds()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    folder = Path(environment("SIGNOFF_DIR")).resolve()

    # FIT
    params, rings = partial_fit(header, netlist, vdd, corner, folder / "fit")
    print(f"bands_whole = {' '.join(str(band) for band in rings.whole)}")
    print(f"bands_middle = {' '.join(str(band) for band in sorted(rings.middle))}")
    print(f"pfd_delay_ps = {params['pfd']['delay_s'] * 1e12:.2f}")

    # SEARCH AND TRIM
    before = measure.cpu_seconds()
    runs, results, settings = rtl_settings(params, rings, folder / "logic")
    record = [dict(nsel=nsel, phase_s=phase, **result) for (nsel, phase), result in zip(runs, results)]
    (folder / "calibrations.json").write_text(json.dumps(record, indent=1) + "\n")
    for nsel, ratio in enumerate(RATIOS):
        chosen = sorted({(band, iptrim) for n, band, iptrim in settings if n == nsel})
        print(f"bands_n{ratio} = {' '.join(str(band) for band, _ in chosen)}")
        print(f"iptrim_n{ratio} = {' '.join(str(iptrim) for _, iptrim in chosen)}")
    print(f"rtl_cpu_s = {measure.cpu_seconds() - before:.1f}")

    # PROPORTIONAL GAIN OF THE CHOSEN BANDS
    params = with_gains(params, rings, {band for _, band, _ in settings})
    (folder / "bandwidth_fit.json").write_text(json.dumps(params, indent=1) + "\n")
    print(f"kp_bands = {' '.join(str(band) for band in params['fit']['kp_measured_bands'])}")
    print(f"fit_cpu_s = {params['fit']['cpu_s']:.1f}")

    # LINEAR LOOP
    rows = loop.setting_rows(params, settings)
    for row in rows:
        name = f"n{RATIOS[row['nsel']]}_b{row['band']}_t{row['iptrim']}"
        print(f"fc_mhz_{name} = {row['fc_hz'] / 1e6:.3f}")
        print(f"margin_deg_{name} = {row['margin_deg']:.2f}")
    for name, value in loop.worst(rows).items():
        print(f"{name} = {value:.3f}")
    print(f"bandwidth_cpu_s = {measure.cpu_seconds() - start:.1f}")


def main():
    try:
        run()
    except (BandwidthError, fit.FitError, parameters.ParameterError, ValueError, RuntimeError, OSError) as error:
        print(f"bandwidth bench failed: {error}", file=sys.stderr)
        return 1
    return 0
