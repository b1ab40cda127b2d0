"""Static phase error of the pfdcp bench with the mismatch of one device group at a time.

Every transistor outside the group gets mult=1e9, which leaves its current alone and divides its
threshold mismatch by about 3e4, so each group is seen with the same draws as the full run.
Run from the project root: build/venv/bin/python benches/mismatch_budget.py [--samples 16] [--jobs 2]
"""

import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from picklock import pfdcp_post  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
CELL_LIBRARY = PDK / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
MODEL_LIBRARY = PDK / "libs.tech/combined/sky130.lib.spice"
BLOCKS = ("pfd", "pump_int", "pump_prop", "vco_core", "picklock")
KIT_CELLS = ("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfrtp_1",
             "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__nor3_1")
TRANSISTOR = re.compile(r"^x\S*\s.*\bsky130_fd_pr__[np]fet_01v8\w*\s", re.I)
QUIET = "mult=1e9"

# DEVICE GROUPS
# Instance names, by block or kit cell. The PFD group holds the kit cells inside the PFD, split
# below into its inverters (input buffers and reset delay), flip-flops and pump drivers. The
# amplifiers are the integral pump's replica amplifier and the proportional pump's dummy buffer, and
# the bench group holds the bench's own input buffers.
GROUPS = {
    "pfd": {"pfd": r".*", "sky130_fd_sc_hd__dfrtp_1": r".*", "sky130_fd_sc_hd__inv_1": r".*",
            "sky130_fd_sc_hd__nand2_1": r".*"},
    "pfd_inverters": {"sky130_fd_sc_hd__inv_1": r".*"},
    "pfd_flops": {"sky130_fd_sc_hd__dfrtp_1": r".*"},
    "pfd_drivers": {"pfd": r".*"},
    "mirrors": {"pump_int": r"x(n|p)(ref|dn|leg|up|rep)\w*",
                "pump_prop": r"x(n|p)(ref|int|up|tail)\w*|xd[bs]\d?|xu[bs]\d?"},
    "switches": {"pump_int": r"xs[ud]\w*", "pump_prop": r"xs[ud][od]"},
    "amplifiers": {"pump_int": r"xa[np]\w*", "pump_prop": r"xot\w*"},
    "bench": {"sky130_fd_sc_hd__buf_2": r".*"},
    "none": {},
}


def model_section(name):
    """The include lines of one section of the kit's model library, as signoff writes them."""
    text = MODEL_LIBRARY.read_text()
    body = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", text, re.S | re.M)[1]
    lines = []
    for line in body.splitlines():
        if line.startswith(".include"):
            lines.append(f".include {MODEL_LIBRARY.parent / line.split()[1].strip(chr(34))}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name}\s.*?^\.ends.*?$", text, re.S | re.M | re.I)
    if not match:
        raise SystemExit(f"mismatch_budget: no subcircuit {name}")
    return match[0]


def quieten(text, pattern):
    """Add mult to every transistor line whose instance name does not match the pattern."""
    keep = re.compile(rf"^(?:{pattern})$", re.I) if pattern else None
    lines = []
    for line in text.splitlines():
        if TRANSISTOR.match(line):
            instance = line.split()[0]
            if keep is None or not keep.match(instance):
                body, _, comment = line.partition(";")
                line = f"{body.rstrip()} {QUIET}" + (f" ;{comment}" if comment else "")
        lines.append(line)
    return "\n".join(lines)


def netlist(group, spice):
    patterns = GROUPS.get(group, {}) if group != "all" else None
    library = CELL_LIBRARY.read_text()
    parts = []
    for cell in KIT_CELLS:
        text = subcircuit(library, cell)
        parts.append(text if patterns is None else quieten(text, patterns.get(cell)))
    for block in BLOCKS:
        text = (spice / f"{block}.spice").read_text()
        parts.append(text if patterns is None else quieten(text, patterns.get(block)))
    return "\n".join(parts)


def bench_body(codes, bench):
    text = bench.read_text()
    lines = text.splitlines()[1:]
    lines = [line for line in lines if not line.lower().startswith(".include")]
    body = "\n".join(lines)
    return re.sub(r"(?m)^(\s*foreach cb) .*$", rf"\1 {codes}", body)


def run(group, seed, folder, codes, spice, bench, reuse=False):
    if reuse and (folder / "run.log").exists():
        return read(group, seed, folder, (folder / "run.log").read_text(), 0)
    folder.mkdir(parents=True, exist_ok=True)
    header = model_section("tt_mm") + [f".option seed={seed}", ".temp 27", ".param vdd=1.8"]
    deck = [f"pfdcp mismatch budget, group {group}, sample {seed}", *header, netlist(group, spice), bench_body(codes, bench)]
    (folder / "run.sp").write_text("\n".join(deck) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    return read(group, seed, folder, log, done.returncode)


def read(group, seed, folder, log, returncode):
    bad = [line for line in log.splitlines() if re.match(r"\s*(error|fatal)\b", line, re.I) or "Timestep too small" in line]
    if returncode or bad:
        return group, seed, None, bad[:2] or [f"exit {returncode}"]
    try:
        points = pfdcp_post.parse_table((folder / pfdcp_post.RESULT_FILE).read_text())
        return group, seed, pfdcp_post.static_errors(points), []
    except (OSError, pfdcp_post.ChargeTableError) as error:
        return group, seed, None, [str(error)]


def sigma(values):
    mean = sum(values) / len(values)
    return (sum((value - mean) ** 2 for value in values) / max(len(values) - 1, 1)) ** 0.5


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=16)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--groups", default="none,pfd,mirrors,switches,amplifiers,bench,all")
    parser.add_argument("--codes", default="0")
    parser.add_argument("--out", default="build/mismatch_budget")
    parser.add_argument("--spice", default="spice", help="folder of the block netlists")
    parser.add_argument("--bench", default="benches/pfdcp.sp")
    parser.add_argument("--reuse", action="store_true", help="read runs already in the output folder")
    arguments = parser.parse_args()

    groups = arguments.groups.split(",")
    unknown = [group for group in groups if group not in GROUPS and group != "all"]
    if unknown:
        raise SystemExit(f"mismatch_budget: unknown group {', '.join(unknown)}")

    jobs = [(group, seed) for group in groups for seed in range(1, (1 if group == "none" else arguments.samples) + 1)]
    results = {group: {} for group in groups}
    failed = 0
    with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
        futures = [pool.submit(run, group, seed, ROOT / arguments.out / group / f"sample_{seed}", arguments.codes,
                               ROOT / arguments.spice, ROOT / arguments.bench, arguments.reuse)
                   for group, seed in jobs]
        for future in concurrent.futures.as_completed(futures):
            group, seed, errors, problems = future.result()
            if errors is None:
                failed += 1
                print(f"{group} sample {seed}: failed: {'; '.join(problems)}", file=sys.stderr)
                continue
            results[group][seed] = errors

    # Deviations from the sample with every group quiet, where that was run, isolate each group's part.
    nominal = next(iter(results.get("none", {}).values()), None)
    print("| Group | Worst sample (ps) | Sigma (ps) | Worst shift from nominal (ps) | Sigma of the shift (ps) | Samples |")
    print("|---|---|---|---|---|---|")
    for group in groups:
        worst = [max(abs(value) for value in errors.values()) for errors in results[group].values()]
        signed = [max(errors.values(), key=abs) for errors in results[group].values()]
        if not worst:
            print(f"| {group} | none | none | none | none | 0 |")
            continue
        shift, spread = "none", "none"
        if nominal is not None:
            shifts = [[errors[key] - nominal[key] for key in nominal] for errors in results[group].values()]
            shift = f"{max(max(abs(value) for value in row) for row in shifts):.1f}"
            pooled = [value for row in shifts for value in row]
            spread = f"{(sum(value ** 2 for value in pooled) / len(pooled)) ** 0.5:.1f}"
        print(f"| {group} | {max(worst):.1f} | {sigma(signed):.1f} | {shift} | {spread} | {len(worst)} |")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
