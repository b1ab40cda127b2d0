import os
import sys
from pathlib import Path

import numpy as np

from picklock import measure
from picklock.transistor_loop import NSEL, TARGET_HZ, LoopError, TransistorLoop

# The divider lags after the step, so the first pulses are up pulses and the integral pump's
# replica-controlled up source does the work.
INITIAL_ERROR = 1.5e-9
SETTLED_CYCLES = 10


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise LoopError(f"{name} is not set")
    return value


def integral_gain(params, band, vint):
    """Local slope of the fitted f(vint) of one band, in Hz/V."""
    c2, c1, _ = np.polyfit(params["taps_v"], params["vco"]["f_tap_hz"][band], 2)
    return 2 * c2 * vint + c1


def model_error_pct(model, transistors, initial_error):
    count = min(len(model), len(transistors))
    if count < 2:
        raise LoopError(f"{count} cycles in common between the model and the transistors")
    difference = np.asarray(model[:count]) - np.asarray(transistors[:count])
    return 100.0 * float(np.max(np.abs(difference))) / abs(initial_error)


def loop_mode():
    from picklock.model import bench, events, fit, loop

    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    vdd = float(environment("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    folder = Path(environment("SIGNOFF_DIR"))

    params = fit.fit(header, netlist, vdd, corner, folder / "fit")
    state = bench.locked_state(params, nsel=NSEL)
    band, trim, vint = int(state["band"]), int(state["iptrim"]), float(state["vint_v"])
    print(f"preset_band = {band}")
    print(f"iptrim_code = {trim}")
    print(f"model_vint_v = {vint:.4f}")

    transistors = TransistorLoop(header, netlist, vdd, folder)
    start = transistors.preset(band, trim, vint, integral_gain(params, band, vint))
    print(f"preset_vint_v = {start['vint']:.4f}")
    print(f"preset_passes = {start['passes']}")
    print(f"start_frequency_error_pct = {100 * start['frequency_error']:.4f}")

    cycles = loop.settle_cycles(params, NSEL, band, trim, INITIAL_ERROR)
    run = transistors.closed(band, trim, start, INITIAL_ERROR, cycles)
    errors = run["errors"]
    if errors.size < cycles - 1:
        raise LoopError(f"only {errors.size} of {cycles} reference cycles were paired")
    deviation, mean = measure.settled_deviation(errors, SETTLED_CYCLES)
    window = run["cycle_times"][-SETTLED_CYCLES], run["cycle_times"][-1]
    wave = run["waves"]
    power = measure.window_power(run["time"], wave["v(vdd)"], wave["i(vsense)"], *window)
    # The model starts with the ring's own frequency offset at the step, carried on vint.
    offset = run["step_frequency_error"]
    model_vint = vint + offset * TARGET_HZ / integral_gain(params, band, vint)
    model = events.phase_step_response(params, NSEL, band, trim, model_vint, errors[0], errors.size)
    np.savetxt(folder / "phase_error.txt", np.column_stack([run["cycle_times"], errors, model[:errors.size]]),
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
    print(f"vint_final_v = {wave['v(xpll.vint)'][-1]:.4f}")
    print(f"loop_cycles = {cycles}")
    print(f"loop_timepoints = {run['timepoints']}")
    print(f"loop_cpu_s = {run['cpu_s']:.0f}")
    print(f"loop_total_cpu_s = {transistors.cpu_s:.0f}")


def main(argv):
    if len(argv) != 2 or argv[1] not in ("model", "loop"):
        print("usage: python3 -m picklock.loop_bench model|loop", file=sys.stderr)
        return 2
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
