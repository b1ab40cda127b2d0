import json
import os
import sys
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from picklock import measure

ROOT = Path(__file__).resolve().parent.parent
TOP = "picklock_ctrl"
OUTPUTS = ("prdata", "pready", "en_bias", "en_vco", "en_pump", "band", "nsel", "iptrim",
           "cal_force", "cal_tap", "frac_en", "modulus", "irq")
REGISTERS = range(0, 64, 4)


def unknown_bits(dut, seen):
    for name in OUTPUTS:
        text = str(getattr(dut, name).value)
        for position, character in enumerate(reversed(text)):
            if character.lower() in "xzuw-":
                seen.add(f"{name}[{position}]")


async def sample(dut, seen, cycles):
    for _ in range(cycles):
        await RisingEdge(dut.pclk)
        await ReadOnly()
        unknown_bits(dut, seen)


@cocotb.test()
async def reset_outputs(dut):
    seen = set()

    # RESET WITH INPUTS DEFINED AND CLOCKS RUNNING
    # Reset is asserted from time zero, because activity ahead of it would hide a flop that
    # only takes a value from its data path.
    dut.rst_n.value = 0
    dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0
    dut.paddr.value, dut.pwdata.value = 0, 0
    Clock(dut.ref_clk, 20, unit="ns").start()
    Clock(dut.pclk, 10, unit="ns").start()
    await Timer(1250, unit="ps")
    Clock(dut.div_clk, 5500, unit="ps").start()
    await sample(dut, seen, 20)
    await Timer(3, unit="ns")
    dut.rst_n.value = 1
    await sample(dut, seen, 100)

    # EVERY REGISTER AFTER RESET
    for address in REGISTERS:
        await RisingEdge(dut.pclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, address
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        unknown_bits(dut, seen)
        await RisingEdge(dut.pclk)
        dut.psel.value, dut.penable.value = 0, 0

    Path(os.environ["PICKLOCK_RESET_RESULT"]).write_text(json.dumps(sorted(seen)))


def main():
    from cocotb_tools.runner import get_results, get_runner

    start = measure.cpu_seconds()
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic" / "reset").resolve()
    work.mkdir(parents=True, exist_ok=True)
    result = work / "reset_result.json"
    if result.exists():
        result.unlink()
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    try:
        if not sources:
            raise RuntimeError("no RTL under rtl/")
        if str(ROOT) not in sys.path:
            sys.path.insert(0, str(ROOT))
        runner = get_runner("icarus")
        build = work / "reset_build"
        runner.build(sources=sources, hdl_toplevel=TOP, build_dir=build, always=True,
                     timescale=("1ps", "1ps"), log_file=work / "reset_build.log")
        xml = runner.test(test_module="picklock.reset_test", hdl_toplevel=TOP, build_dir=build,
                          test_dir=work, timescale=("1ps", "1ps"), log_file=work / "reset_sim.log",
                          extra_env={"PICKLOCK_RESET_RESULT": str(result)},
                          seed=1)
        total, failed = get_results(xml)
        if total == 0 or failed or not result.exists():
            raise RuntimeError(f"the reset simulation failed, see {work / 'reset_sim.log'}")
        unknown = json.loads(result.read_text())
    except Exception as error:
        print(f"reset test cannot run: {error}", file=sys.stderr)
        return 1

    for bit in unknown:
        print(f"unknown output bit: {bit}")
    print(f"unknown_outputs = {len(unknown)}")
    print(f"reset_cpu_s = {measure.cpu_seconds() - start:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
