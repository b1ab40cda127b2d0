import json
import math
import os
import sys
from pathlib import Path

import numpy as np

from picklock import measure, spur
from picklock.bench_runs import environment
from picklock.model import events
from picklock.netlist import netlist_digest
from picklock.transistor_loop import (DIVIDE_RATIOS, NSEL, REFERENCE_PERIOD, RING_ON, STEP, LoopError, TransistorLoop,
                                      pfd_state, target_hz)

# The divider leads after the step, so the first pulses are down pulses. The model follows the
# transistors more closely with this sign at every corner, because the large first pulses do not
# depend on the integral pump's replica-controlled up source.
INITIAL_ERROR = -1.5e-9
SETTLED_CYCLES = 10

# The run goes on past the model's count for the spur and TIE window, and records the output clock
# only for it.
WINDOW_CYCLES = 20
CLOCK_VECTORS = ("v(clk_out)",)
PARAMS = Path(__file__).resolve().parent / "model" / "params"


def loop_nsel():
    """nsel of the loop run: N = 20 unless PICKLOCK_LOOP_N asks for 16 or 18."""
    value = os.environ.get("PICKLOCK_LOOP_N", "").strip()
    if not value:
        return NSEL
    try:
        return DIVIDE_RATIOS.index(int(value))
    except ValueError:
        raise LoopError(f"PICKLOCK_LOOP_N = {value!r} is none of {', '.join(map(str, DIVIDE_RATIOS))}") from None


def integral_gain(params, band, vint):
    """Local slope of the fitted f(vint) of one band, in Hz/V."""
    c2, c1, _ = np.polyfit(params["taps_v"], params["vco"]["f_tap_hz"][band], 2)
    return 2 * c2 * vint + c1


def model_start_vint(params, band, vint, frequency_error, target, ring_age=math.inf):
    """vint at which the model's ring runs frequency_error (a fraction) off the target, as the transistors do.

    vint is the model's locked vint, where its settled ring runs on the target. A ring measured
    ring_age after en_vco still lacks its creep, so the settled ring must run that much faster."""
    settled_error = (1 + frequency_error) / events.start_share(params, band, ring_age) - 1
    return vint + settled_error * target / integral_gain(params, band, vint)


def committed_params(corner, netlist):
    """The corner's committed parameter set from make params, which must have been fitted on this netlist.

    The fit is deterministic, so a set fitted on the same netlist at the same corner is the fit that
    the bench would make again; reading it saves about 7 CPU-minutes a corner. A set fitted on any
    other netlist fails the bench until make params is run again."""
    from picklock.model import params as parameters

    path = PARAMS / f"{corner}.json"
    params = parameters.load(path)
    if params["corner"] != corner:
        raise LoopError(f"{path} holds a fit at {params['corner']}, not {corner}")
    digest = netlist_digest(netlist)
    if params.get("netlist_sha256") != digest:
        raise LoopError(f"{path} was fitted on another netlist than this run's (sha256 {digest[:12]}); "
                        "run make params again")
    print(f"parameter set: {params['note']}", file=sys.stderr)
    return params


def model_error_pct(model, transistors, initial_error):
    count = min(len(model), len(transistors))
    if count < 2:
        raise LoopError(f"{count} cycles in common between the model and the transistors")
    difference = np.asarray(model[:count]) - np.asarray(transistors[:count])
    return 100.0 * float(np.max(np.abs(difference))) / abs(initial_error)


def model_count_pairs(run, cycles):
    """Pairs of the first cycles periods after the step, the ones a run of exactly that length gives.

    The run carries on for the window, so the figures of the step response are taken on the pairs
    whose reference and divider edges both fall before that shorter run would have stopped."""
    stop = run["step"] + (cycles + 0.5) * REFERENCE_PERIOD
    references = np.asarray(run["cycle_times"])
    inside = (references <= stop) & (references + np.asarray(run["errors"]) <= stop)
    count = int(np.argmin(inside)) if not inside.all() else inside.size
    if count < cycles - 1:
        raise LoopError(f"only {count} of {cycles} reference cycles were paired")
    return count, stop


def window_figures(run, cycles, vdd, divide_ratio=DIVIDE_RATIOS[NSEL]):
    """Reference spur, TIE and phase error over the WINDOW_CYCLES periods from the model's count on."""
    errors = np.asarray(run["errors"])
    if errors.size < cycles + WINDOW_CYCLES:
        raise LoopError(f"only {errors.size} of {cycles + WINDOW_CYCLES} reference cycles were paired")
    window_start = run["step"] + cycles * REFERENCE_PERIOD
    edges = measure.rising_edges(run["time"], run["waves"]["v(clk_out)"], vdd / 2)
    clock = spur.clock_figures(edges, window_start, WINDOW_CYCLES, divide_ratio, REFERENCE_PERIOD)
    window = errors[cycles:cycles + WINDOW_CYCLES]
    return {
        "ref_spur_dbc": clock["spur_dbc"],
        "tie_pp_ps": clock["tie_pp_s"] * 1e12,
        "window_mean_error_ps": float(window.mean()) * 1e12,
        "window_drift_ps": float(window[-1] - window[0]) * 1e12,
    }


def save_start(path, band, trim, vint, gain, cycles, vdd):
    """The loop run's preset, so that make spursteps can run it again at a finer step."""
    record = {"note": "generated by picklock/loop_bench.py loop", "band": band, "iptrim": trim, "vint_v": vint,
              "gain_hz_per_v": gain, "initial_error_s": INITIAL_ERROR, "cycles": cycles, "vdd_v": vdd}
    Path(path).write_text(json.dumps(record, indent=1) + "\n")


def load_start(path):
    try:
        record = json.loads(Path(path).read_text())
        for key in ("band", "iptrim", "cycles"):
            record[key] = int(record[key])
        for key in ("vint_v", "gain_hz_per_v", "initial_error_s", "vdd_v"):
            record[key] = float(record[key])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LoopError(f"cannot read the loop run's preset from {path}: {error}") from error
    return record


def closed_run(transistors, record, time_step=STEP, name="loop"):
    """Open passes to the preset, then the closed run over the model's count and the window."""
    start = transistors.preset(record["band"], record["iptrim"], record["vint_v"], record["gain_hz_per_v"])
    run = transistors.closed(record["band"], record["iptrim"], start, record["initial_error_s"],
                             record["cycles"] + WINDOW_CYCLES, time_step, CLOCK_VECTORS, name)
    return start, run


def loop_mode():
    from picklock.model import bench, loop

    before = measure.cpu_seconds()
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = environment("SIGNOFF_CORNER")
    folder = Path(environment("SIGNOFF_DIR"))

    params = committed_params(corner, netlist)
    nsel = loop_nsel()
    target = target_hz(nsel)
    print(f"divide_ratio = {DIVIDE_RATIOS[nsel]}")
    state = bench.locked_state(params, nsel=nsel)
    band, trim, vint = int(state["band"]), int(state["iptrim"]), float(state["vint_v"])
    print(f"preset_band = {band}")
    print(f"iptrim_code = {trim}")
    print(f"model_vint_v = {vint:.4f}")

    transistors = TransistorLoop(header, netlist, vdd, folder, nsel=nsel)
    if os.environ.get("PICKLOCK_LOOP_START", "").strip() == "1":
        # make pfdstart: only the bias runs, whose end is the state every loop run starts from
        state = transistors.cleared_bias_state(band, trim)
        print(f"bias_pfd_high = {' and '.join(transistors.bias_pfd_high) or 'none'}")
        print(f"start_pfd_high = {' and '.join(pfd_state(state, vdd)) or 'none'}")
        print(f"loop_bench_cpu_s = {measure.cpu_seconds() - before:.0f}")
        return

    cycles = loop.settle_cycles(params, nsel, band, trim, INITIAL_ERROR)
    save_start(folder / "loop_start.json", band, trim, vint, integral_gain(params, band, vint), cycles, vdd)
    start, run = closed_run(transistors, load_start(folder / "loop_start.json"))
    print(f"bias_pfd_high = {' and '.join(transistors.bias_pfd_high) or 'none'}")
    print("start_pfd_high = none")
    print(f"preset_vint_v = {start['vint']:.4f}")
    print(f"preset_passes = {start['passes']}")
    print(f"start_frequency_error_pct = {100 * start['frequency_error']:.4f}")

    # The step response is judged on the model's count alone, so that its figures keep the cycles they
    # had before the run carried on for the window.
    count, stop = model_count_pairs(run, cycles)
    errors = run["errors"][:count]
    deviation, mean = measure.settled_deviation(errors, SETTLED_CYCLES)
    window = run["cycle_times"][count - SETTLED_CYCLES], run["cycle_times"][count - 1]
    wave = run["waves"]
    power = measure.window_power(run["time"], wave["v(vdd)"], wave["i(vsense)"], *window)
    # The model starts with the ring's own frequency offset at the step, carried on vint, and with the
    # ring's own time since en_vco, so that it goes on creeping as the transistors' ring does.
    offset = run["step_frequency_error"]
    model_vint = model_start_vint(params, band, vint, offset, target, run["step_frequency_time"] - RING_ON)
    model = events.phase_step_response(params, nsel, band, trim, model_vint, errors[0], errors.size,
                                       run["step"] - RING_ON)
    spur_window = window_figures(run, cycles, vdd, DIVIDE_RATIOS[nsel])
    padded = np.full(run["errors"].size, np.nan)
    padded[:count] = model[:count]
    np.savetxt(folder / "phase_error.txt", np.column_stack([run["cycle_times"], run["errors"], padded]),
               header="time transistors model")

    print(f"step_frequency_error_pct = {100 * offset:.4f}")
    print(f"model_start_vint_v = {model_vint:.4f}")
    print(f"step_vint_v = {run['at_step']['vint']:.4f}")
    print(f"step_vprop_less_vcm_mv = {1e3 * (run['at_step']['vprop'] - run['at_step']['vcm']):.2f}")
    print(f"initial_error_ps = {abs(errors[0]) * 1e12:.1f}")
    print(f"initial_error_signed_ps = {errors[0] * 1e12:.1f}")
    print(f"locked_error_ps = {deviation * 1e12:.2f}")
    print(f"locked_mean_error_ps = {mean * 1e12:.2f}")
    print(f"model_error_pct = {model_error_pct(model, errors, errors[0]):.2f}")
    print(f"power_mw = {power * 1e3:.3f}")
    print(f"vint_final_v = {float(np.interp(stop, run['time'], wave['v(xpll.vint)'])):.4f}")
    print(f"ref_spur_dbc = {spur_window['ref_spur_dbc']:.2f}")
    print(f"tie_pp_ps = {spur_window['tie_pp_ps']:.2f}")
    print(f"window_mean_error_ps = {spur_window['window_mean_error_ps']:.2f}")
    print(f"window_drift_ps = {spur_window['window_drift_ps']:.2f}")
    print(f"loop_cycles = {cycles}")
    print(f"window_cycles = {WINDOW_CYCLES}")
    print(f"loop_step_ps = {STEP * 1e12:.0f}")
    print(f"loop_timepoints = {run['timepoints']}")
    print(f"loop_cpu_s = {run['cpu_s']:.0f}")
    print(f"loop_total_cpu_s = {transistors.cpu_s:.0f}")
    record = dict(spur_window, step_s=STEP, cpu_s=run["cpu_s"], timepoints=run["timepoints"],
                  note="generated by picklock/loop_bench.py loop")
    (folder / "loop_window.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"loop_bench_cpu_s = {measure.cpu_seconds() - before:.0f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("bandwidth", "model", "loop"):
        print("usage: python3 -m picklock.loop_bench bandwidth|model|loop", file=sys.stderr)
        return 2
    if argv[1] == "bandwidth":
        from picklock.model import bandwidth
        return bandwidth.main()
    if argv[1] == "model":
        from picklock.model import bench
        return bench.main()
    try:
        loop_mode()
    except (LoopError, measure.MeasureError, OSError, ValueError, RuntimeError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
