"""Closes the loop with some blocks swapped for their behavioural stand-ins.

Usage: python3 -m picklock.bringup RUN_FOLDER STEP OUTPUT_FOLDER
       python3 -m picklock.bringup summary STEP_FOLDER...

RUN_FOLDER is a loop run at tt (header.spice and cells.spice). Step 1 stands in every block of
ORDER, and each later step brings one more of them to transistors, so step 9 is the whole
transistor loop. A step writes its figures, or why it failed, to OUTPUT_FOLDER/figures.txt, and
summary tabulates those files and fails when any step failed or left none.
"""

import math
import shutil
import sys
from pathlib import Path

import numpy as np

from picklock import measure, netlist
from picklock.model.noise import ring_circuit
from picklock.transistor_loop import LoopError, TARGET_HZ, TransistorLoop

VDD = 1.8
CYCLES = 80
SETTLED_CYCLES = 10
INITIAL_ERROR = 1.5e-9
TARGET_BANDWIDTH = 1.6e6
UNIT_CURRENT_TIMES_RP = 0.16  # V at 1.8 V
WINDOW = (0.5, 1.3)
ORDER = ("bias", "pfd", "pump_prop", "pump_int", "outbuf", "div8910_tspc", "div2_tspc", "vco_core")
STEPS = len(ORDER) + 1
FIGURES_FILE = "figures.txt"
COLUMNS = ("initial_error_ps", "locked_error_ps", "locked_mean_error_ps")


class BringupError(RuntimeError):
    """A step that cannot be run or a record that cannot be read."""


def standins(step):
    if not 1 <= step <= STEPS:
        raise BringupError(f"step {step} is not one of 1 to {STEPS}")
    return list(ORDER[step - 1:])


def swapped(step):
    """Block brought to transistors at this step."""
    return ORDER[step - 2] if step > 1 else "none"


def ring_deck(header, band, vint):
    circuit = ring_circuit(header, "blocks.spice", VDD, band, vint, VDD / 2, f"pwl(0 0 1n 0 1.1n {VDD})")
    return f"""bring-up ring point
{circuit}
.options method=trap xmu=0.4
.nodeset v(ph1)=0 v(ph2)={VDD} v(ph3)={VDD}
.control
set num_threads=1
tran 20p 80n 0 20p
meas tran t1 when v(vco)={VDD / 2} rise=10
meas tran t2 when v(vco)={VDD / 2} rise=30
let f_hz = 20/(t2 - t1)
echo "f_hz = $&f_hz"
.endc
.end
"""


def ring_hz(loop, band, vint, name):
    output = loop.run(ring_deck(loop.header, band, vint), name)
    for line in output.splitlines():
        if line.strip().startswith("f_hz ="):
            value = float(line.split("=")[1])
            if math.isfinite(value) and value > 0:
                return value
    raise LoopError(f"{name}: no ring frequency")


def choose_preset(loop):
    """Band whose middle lies nearest 1000 MHz, with vint for 1000 MHz and the slopes of both lines."""
    middle = VDD / 2
    low, high = 0, 63
    seen = {}
    while low < high:
        band = (low + high + 1) // 2
        seen[band] = ring_hz(loop, band, middle, f"band{band}")
        if seen[band] >= TARGET_HZ:
            low = band
        else:
            high = band - 1
    volts = np.linspace(WINDOW[0], WINDOW[1], 5)
    curve = np.array([ring_hz(loop, low, v, f"vint{index}") for index, v in enumerate(volts)])
    if not curve[0] <= TARGET_HZ <= curve[-1]:
        raise LoopError(f"band {low} spans {curve[0] / 1e6:.1f} to {curve[-1] / 1e6:.1f} MHz")
    vint = float(np.interp(TARGET_HZ, curve, volts))
    return low, vint, float(np.polyfit(volts, curve, 1)[0])


def trim_code(kp_hz_per_volt):
    ip_rp = 2 * math.pi * 20 * TARGET_BANDWIDTH / kp_hz_per_volt
    return min(max(round(ip_rp / UNIT_CURRENT_TIMES_RP - 8), 0), 31)


def close(source, step, output):
    """Figures of one step's closed loop as printed lines."""
    names = standins(step)
    loop = TransistorLoop(source / "header.spice", source / "cells.spice", VDD, output, names)
    band, vint, ki = choose_preset(loop)
    # Kp is about 0.45 of Ki on the transistor ring; the stand-in ring has Kp = Ki.
    kp = ki if "vco_core" in names else 0.45 * ki
    trim = trim_code(kp)
    start = loop.preset(band, trim, vint, ki)
    run = loop.closed(band, trim, start, INITIAL_ERROR, CYCLES)
    deviation, mean = measure.settled_deviation(run["errors"], SETTLED_CYCLES)
    return [
        f"step = {step}",
        f"standins = {','.join(names) or 'none'}",
        f"preset_band = {band}",
        f"iptrim_code = {trim}",
        f"start_frequency_error_pct = {100 * start['frequency_error']:.4f}",
        f"initial_error_ps = {abs(run['errors'][0]) * 1e12:.1f}",
        f"locked_error_ps = {deviation * 1e12:.2f}",
        f"locked_mean_error_ps = {mean * 1e12:.2f}",
        f"loop_cpu_s = {run['cpu_s']:.0f}",
        f"step_cpu_s = {loop.cpu_s:.0f}",
    ]


def run_step(source, step, output):
    """Run one step into an emptied folder; its record holds the figures or the failure."""
    shutil.rmtree(output, ignore_errors=True)
    output.mkdir(parents=True)
    try:
        lines = close(source, step, output)
    except (BringupError, LoopError, netlist.NetlistError, measure.MeasureError, OSError) as error:
        lines = [f"step = {step}", f"failed = {error}"]
    text = "\n".join(lines) + "\n"
    (output / FIGURES_FILE).write_text(text)
    print(text, end="")
    return 1 if lines[-1].startswith("failed") else 0


def read_record(folder):
    path = Path(folder) / FIGURES_FILE
    try:
        text = path.read_text()
    except OSError as error:
        raise BringupError(f"{path}: no record") from error
    record = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise BringupError(f"{path}: unread line '{line}'")
        record[name] = value
    if "step" not in record or not record["step"].isdigit():
        raise BringupError(f"{path}: no step number")
    if "failed" not in record:
        missing = [name for name in COLUMNS if name not in record]
        if missing:
            raise BringupError(f"{path}: no {', '.join(missing)}")
        for name in COLUMNS:
            if not math.isfinite(float(record[name])):
                raise BringupError(f"{path}: {name} is not finite")
    return record


def summary(folders):
    """Table of the steps' records; every step from 1 to STEPS must be there and have run."""
    rows, failed = {}, []
    for folder in folders:
        try:
            record = read_record(folder)
        except (BringupError, ValueError) as error:
            failed.append(str(error))
            continue
        step = int(record["step"])
        if step in rows:
            failed.append(f"step {step} is recorded twice")
        rows[step] = record
    lines = ["| Step | Block brought to transistors | initial_error_ps | locked_error_ps | locked mean (ps) |",
             "|---|---|---|---|---|"]
    for step in range(1, STEPS + 1):
        record = rows.get(step)
        if record is None:
            failed.append(f"step {step} left no record")
            lines.append(f"| {step} | {swapped(step)} | not run | | |")
        elif "failed" in record:
            failed.append(f"step {step} failed: {record['failed']}")
            lines.append(f"| {step} | {swapped(step)} | failed | | |")
        else:
            lines.append(f"| {step} | {swapped(step)} | " + " | ".join(record[name] for name in COLUMNS) + " |")
    return lines, failed


def main(argv):
    if len(argv) >= 3 and argv[1] == "summary":
        lines, failed = summary(argv[2:])
        print("\n".join(lines))
        for reason in failed:
            print(reason, file=sys.stderr)
        return 1 if failed else 0
    if len(argv) != 4 or not argv[2].isdigit():
        print(__doc__, file=sys.stderr)
        return 2
    return run_step(Path(argv[1]), int(argv[2]), Path(argv[3]))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
