import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from picklock import loop_bench
from picklock.measure import MeasureError
from picklock.transistor_loop import LoopError, TransistorLoop

STEPS = (20e-12, 10e-12, 5e-12)
WORKERS = 2
TIE_AGREEMENT_PS = 1.0
SPUR_AGREEMENT_DB = 1.0
USAGE = "usage: python3 -m picklock.spur_steps SPUR_RUN_FOLDER OUTPUT_FOLDER"


def rerun(run_folder, output, record, time_step):
    folder = output / f"step_{time_step * 1e12:.0f}ps"
    folder.mkdir(parents=True, exist_ok=True)
    transistors = TransistorLoop(run_folder / "header.spice", run_folder / "cells.spice", record["vdd_v"], folder)
    _, figures = loop_bench.spur_run(transistors, record["band"], record["iptrim"], record["vint_v"],
                                     record["gain_hz_per_v"], record["offset_s"], time_step)
    return figures


def chosen_step(results):
    """Coarsest step that agrees with the finest one."""
    finest = results[min(results)]
    for time_step in sorted(results, reverse=True):
        figures = results[time_step]
        if (abs(figures["tie_pp_ps"] - finest["tie_pp_ps"]) <= TIE_AGREEMENT_PS
                and abs(figures["ref_spur_dbc"] - finest["ref_spur_dbc"]) <= SPUR_AGREEMENT_DB):
            return time_step
    return min(results)


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    run_folder, output = Path(argv[1]).resolve(), Path(argv[2]).resolve()
    try:
        for name in ("header.spice", "cells.spice"):
            if not (run_folder / name).is_file():
                raise LoopError(f"{run_folder} holds no {name}")
        record = loop_bench.load_start(run_folder / "spur_start.json")

        # Each step runs in its own process, so that the CPU read from its children is its own.
        # The finest step goes first, because it takes longer than the other two together.
        with ProcessPoolExecutor(WORKERS) as pool:
            futures = {time_step: pool.submit(rerun, run_folder, output, record, time_step)
                       for time_step in sorted(STEPS)}
            results = {time_step: future.result() for time_step, future in futures.items()}
    except (LoopError, MeasureError, OSError, ValueError, RuntimeError) as error:
        print(f"spur step study failed: {error}", file=sys.stderr)
        return 1

    print(f"band {record['band']}, trim {record['iptrim']}, start {record['offset_s'] * 1e12:.2f} ps")
    print(f"{'step_ps':>8} {'tie_pp_ps':>10} {'ref_spur_dbc':>13} {'cpu_s':>7} {'timepoints':>11}")
    for time_step in sorted(results, reverse=True):
        figures = results[time_step]
        print(f"{time_step * 1e12:8.0f} {figures['tie_pp_ps']:10.2f} {figures['ref_spur_dbc']:13.2f} "
              f"{figures['spur_run_cpu_s']:7.0f} {figures['spur_timepoints']:11d}")
    print(f"chosen_step_ps = {chosen_step(results) * 1e12:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
