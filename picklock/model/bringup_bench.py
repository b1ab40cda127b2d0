import ctypes
import hashlib
import json
import os
import sys
from pathlib import Path

from picklock import measure

ROOT = Path(__file__).resolve().parent.parent.parent
TOP = "picklock_ctrl"
TEST_MODULE = "picklock.model.bringup_cases"

# The Verilator model and the C library are built once by make before signoff runs, because the
# model bench runs at three corners and again under a fault, and each run would otherwise build
# the same logic again.
LIBRARY = ROOT / "build" / "sw" / "libpicklock.so"
SIMULATOR = ROOT / "build" / "verilator"
DIGEST = "rtl.sha256"

RATIOS = (16, 18, 20)
LOCK_CASES = tuple(f"lock_n{ratio}" for ratio in RATIOS)
OWN_CASES = ("reference_lost_in_lock", "calibration_fails", "ratio_changed_after_lock")
REFERENCE_ABSENT = "reference_absent"

# C status codes, as in sw/picklock.h
LOCKED, NO_REFERENCE, CAL_FAILED, TIMED_OUT, BAD_ARGUMENT, LOCK_LOST = range(6)
STATUS_NAMES = ("locked", "no reference", "calibration failed", "timed out", "bad argument", "lock lost")
LOCK_POLLS = 4096
REFERENCE_POLLS = 64
IDLE_POLLS = 64


class BringupError(RuntimeError):
    """A bring-up run that could not run or gave no usable answer."""


def status_name(code):
    return STATUS_NAMES[code] if 0 <= code < len(STATUS_NAMES) else f"status {code}"


# C LIBRARY
READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)


class Bus(ctypes.Structure):
    _fields_ = [("read", READ), ("write", WRITE), ("context", ctypes.c_void_p)]


class Registers:
    """The C code's bus, with its callbacks served by read(offset) and write(offset, value).

    ctypes prints and drops an exception raised in a callback and hands the C code a zero, so the
    first one is kept and raised again when the C call returns.
    """

    def __init__(self, read, write):
        self.error = None
        self.reads = []
        self.writes = []
        self._read, self._write = read, write
        self.bus = Bus(READ(self._on_read), WRITE(self._on_write), None)

    def _on_read(self, _context, offset):
        if self.error is not None:
            return 0
        try:
            value = int(self._read(offset))
        except BaseException as error:
            self.error = error
            return 0
        self.reads.append((offset, value))
        return value & 0xFFFFFFFF

    def _on_write(self, _context, offset, value):
        if self.error is not None:
            return
        self.writes.append((offset, value))
        try:
            self._write(offset, value)
        except BaseException as error:
            self.error = error

    def raise_error(self):
        if self.error is not None:
            raise BringupError(f"a register callback failed: {self.error!r}") from self.error


class Library:
    def __init__(self, path=None):
        path = Path(path or LIBRARY)
        if not path.is_file():
            raise BringupError(f"the C bring-up library {path} is missing: make sw builds it")
        try:
            self.code = ctypes.CDLL(str(path))
        except OSError as error:
            raise BringupError(f"the C bring-up library {path} does not load: {error}") from error
        pointer = ctypes.POINTER(Bus)
        self.code.picklock_start.argtypes = [pointer, ctypes.c_uint, ctypes.c_uint32]
        self.code.picklock_start.restype = ctypes.c_int
        self.code.picklock_check.argtypes = [pointer]
        self.code.picklock_check.restype = ctypes.c_int
        self.code.picklock_stop.argtypes = [pointer]
        self.code.picklock_stop.restype = None
        self.code.picklock_set_frequency.argtypes = [pointer, ctypes.c_uint64, ctypes.POINTER(ctypes.c_uint64)]
        self.code.picklock_set_frequency.restype = ctypes.c_int

    def start(self, registers, ratio, lock_polls=LOCK_POLLS):
        status = self.code.picklock_start(ctypes.byref(registers.bus), ratio, lock_polls)
        registers.raise_error()
        return status

    def check(self, registers):
        status = self.code.picklock_check(ctypes.byref(registers.bus))
        registers.raise_error()
        return status

    def stop(self, registers):
        self.code.picklock_stop(ctypes.byref(registers.bus))
        registers.raise_error()

    def set_frequency(self, registers, hz):
        """Status and the frequency set, which is None unless the status is 0."""
        frequency = ctypes.c_uint64(0)
        status = self.code.picklock_set_frequency(ctypes.byref(registers.bus), hz, ctypes.byref(frequency))
        registers.raise_error()
        return status, frequency.value if status == 0 else None


# VERILATOR BUILD
def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BringupError(f"no RTL under {ROOT / 'rtl'}")
    return sources


def rtl_digest(sources):
    digest = hashlib.sha256()
    for source in sources:
        digest.update(source.name.encode() + b"\0" + source.read_bytes() + b"\0")
    return digest.hexdigest()


def build(folder=SIMULATOR):
    """Verilate the logic for cocotb and record the digest of the RTL it was built from."""
    from cocotb_tools import runner

    folder = Path(folder).resolve()
    sources = rtl_sources()
    start = os.times()
    runner.MAX_PARALLEL_BUILD_JOBS = 2
    try:
        runner.get_runner("verilator").build(sources=sources, hdl_toplevel=TOP, build_dir=folder, always=True,
                                             timescale=("1ps", "1ps"), log_file=folder / "build.log")
    except (Exception, SystemExit) as error:
        raise BringupError(f"the Verilator build failed, see {folder / 'build.log'}: {error}") from error
    (folder / DIGEST).write_text(rtl_digest(sources) + "\n")
    end = os.times()
    return end.children_user + end.children_system - start.children_user - start.children_system


def prebuilt(folder=None, library=None):
    folder, library = Path(folder or SIMULATOR), Path(library or LIBRARY)
    if not (folder / TOP).is_file() or not (folder / DIGEST).is_file():
        raise BringupError(f"no Verilator build of the logic in {folder}: make verilator builds it")
    if (folder / DIGEST).read_text().strip() != rtl_digest(rtl_sources()):
        raise BringupError(f"the Verilator build in {folder} is of other RTL: make verilator builds it again")
    if not library.is_file():
        raise BringupError(f"the C bring-up library {library} is missing: make sw builds it")


# SIMULATION
def simulate(params, work, folder=None, library=None):
    """Run every bring-up case in one Verilator process and return the cases' results."""
    from cocotb_tools.runner import get_results, get_runner

    folder, library = Path(folder or SIMULATOR).resolve(), Path(library or LIBRARY).resolve()
    prebuilt(folder, library)
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    params_file, result_file = work / "params.json", work / "bringup_results.json"
    params_file.write_text(json.dumps(params))
    if result_file.exists():
        result_file.unlink()

    # The runner hands its own sys.path to the simulator's Python.
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))
    try:
        xml = get_runner("verilator").test(
            test_module=TEST_MODULE, hdl_toplevel=TOP, hdl_toplevel_lang="verilog", build_dir=folder, test_dir=work,
            timescale=("1ps", "1ps"), log_file=work / "bringup_sim.log", seed=1,
            extra_env={"PICKLOCK_BRINGUP_PARAMS": str(params_file), "PICKLOCK_BRINGUP_RESULTS": str(result_file),
                       "PICKLOCK_BRINGUP_LIBRARY": str(library)})
        total, failed = get_results(xml)
    except (Exception, SystemExit) as error:
        raise BringupError(f"Verilator did not run: {error!r}, see {work / 'bringup_sim.log'}") from error
    if total == 0 or failed:
        raise BringupError(f"the bring-up simulation failed, see {work / 'bringup_sim.log'}")
    if not result_file.exists():
        raise BringupError(f"the bring-up simulation wrote no results, see {work / 'bringup_sim.log'}")
    return json.loads(result_file.read_text())


# FIGURES
def figures(results):
    """Failure counts and the reference-absent report time from the cases' results."""
    by_name = {result["name"]: result for result in results}
    missing = [name for name in LOCK_CASES + OWN_CASES + (REFERENCE_ABSENT,) if name not in by_name]
    if missing:
        raise BringupError(f"no result for {', '.join(missing)}")
    absent = by_name[REFERENCE_ABSENT]
    if absent.get("report_us") is None:
        raise BringupError(f"the reference-absent run gave no report time: {absent.get('reason')}")
    return {
        "bringup_failures": sum(not by_name[name]["ok"] for name in LOCK_CASES),
        "ref_absent_report_us": absent["report_us"] if absent["ok"] else None,
        "bringup_case_failures": sum(not by_name[name]["ok"] for name in OWN_CASES),
    }


def describe(result):
    from picklock import logic_bench

    verdict = "pass" if result["ok"] else f"MISS {result['reason']}"
    return f"bringup case {result['name']}: {verdict}{logic_bench.describe(result)}"


def run(params, folder):
    """Print the bring-up figures of one parameter set; raise BringupError when the runs cannot be judged."""
    start = measure.cpu_seconds()
    results = simulate(params, folder)
    (Path(folder) / "bringup_cases.json").write_text(json.dumps(results, indent=1) + "\n")
    for result in results:
        print(describe(result))
    values = figures(results)
    print(f"bringup_failures = {values['bringup_failures']}")

    # A reference-absent run that returned another status has no report time, so its row fails.
    if values["ref_absent_report_us"] is not None:
        print(f"ref_absent_report_us = {values['ref_absent_report_us']:.3f}")
    print(f"bringup_case_failures = {values['bringup_case_failures']}")
    print(f"bringup_cpu_s = {measure.cpu_seconds() - start:.1f}")
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if len(argv) == 2 and argv[0] == "build":
            print(f"verilator_build_cpu_s = {build(argv[1]):.1f}")
        elif len(argv) == 3 and argv[0] == "run":
            from picklock.model import params as parameters

            folder = Path(argv[2])
            folder.mkdir(parents=True, exist_ok=True)
            run(parameters.load(argv[1]), folder)
        else:
            print("usage: python3 -m picklock.model.bringup_bench build FOLDER | run PARAMS.json FOLDER", file=sys.stderr)
            return 2
    except (BringupError, OSError, ValueError) as error:
        print(f"bring-up bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
