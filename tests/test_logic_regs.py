import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def generate(kind, output, regs=ROOT / "regs"):
    return subprocess.run(["tclsh", str(regs / "generate.tcl"), kind, str(output)],
                          capture_output=True, text=True)


def test_committed_register_decode_is_fresh(tmp_path):
    result = generate("sv", tmp_path / "map.sv")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "map.sv").read_text() == (ROOT / "rtl" / "ctrl_regs_map.sv").read_text()


def test_header_and_table_follow_the_source(tmp_path):
    assert generate("header", tmp_path / "regs.h").returncode == 0
    header = (tmp_path / "regs.h").read_text()
    assert "#define PICKLOCK_TRIM_K 0x1cu" in header
    assert "#define PICKLOCK_COUNT_TRIM_HIGH_MASK 0x0fff0000u" in header
    assert "#define PICKLOCK_CONTROL_NSEL_MASK 0x00000030u" in header

    assert generate("table", tmp_path / "regs.md").returncode == 0
    rows = (tmp_path / "regs.md").read_text().splitlines()
    assert "| control | 0x00 | nsel | 5:4 | rw | 2 |" in "\n".join(rows)
    assert len(rows) == 2 + 24


@pytest.mark.parametrize("field, message", [
    ('{k 12 0 rx 772 "bad access"}', "unknown access"),
    ('{k 12 0 rw 9000 "reset too wide"}', "does not fit"),
    ('{k 3 7 rw 0 "reversed"}', "bad bit range"),
])
def test_bad_field_fails(tmp_path, field, message):
    regs = tmp_path / "regs"
    shutil.copytree(ROOT / "regs", regs)
    source = regs / "picklock_regs.tcl"
    source.write_text(source.read_text() + f'\nregister extra 0x28 "Extra" {{\n    {field}\n}}\n')
    result = generate("sv", tmp_path / "map.sv", regs)
    assert result.returncode != 0
    assert message in result.stderr


def test_clashing_offset_fails(tmp_path):
    regs = tmp_path / "regs"
    shutil.copytree(ROOT / "regs", regs)
    source = regs / "picklock_regs.tcl"
    source.write_text(source.read_text() + '\nregister extra 0x1c "Extra" {\n    {a 0 0 rw 0 "a"}\n}\n')
    result = generate("sv", tmp_path / "map.sv", regs)
    assert result.returncode != 0
    assert "taken" in result.stderr


def test_python_registers_match_the_header(tmp_path):
    from picklock import regs

    assert generate("header", tmp_path / "regs.h").returncode == 0
    defines = {}
    for line in (tmp_path / "regs.h").read_text().splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "#define":
            defines[words[1]] = int(words[2].rstrip("u"), 0)
    for name in ("CONTROL", "STATUS", "BAND", "TRIM", "COUNT_SEARCH", "COUNT_TRIM", "TRIM_BOUNDS",
                 "TRIM_K", "IRQ_ENABLE", "IRQ_STATUS"):
        assert getattr(regs, name) == defines[f"PICKLOCK_{name}"], name
    for name in ("LOCK", "CAL_FAIL", "REF_PRESENT", "REF_LOST", "BUSY"):
        assert getattr(regs, f"STATUS_{name}_MASK") == defines[f"PICKLOCK_STATUS_{name}_MASK"], name
    assert regs.TRIM_K_K_RESET == defines["PICKLOCK_TRIM_K_K_RESET"]
    assert regs.TRIM_BOUNDS_MIN_RESET == defines["PICKLOCK_TRIM_BOUNDS_MIN_RESET"]
    assert regs.TRIM_BOUNDS_MAX_RESET == defines["PICKLOCK_TRIM_BOUNDS_MAX_RESET"]
    assert regs.CONTROL_NSEL_RESET == defines["PICKLOCK_CONTROL_NSEL_RESET"]
    constants = {name: value for name, value in vars(regs).items() if name.isupper()}
    assert constants == {name.removeprefix("PICKLOCK_"): value for name, value in defines.items()}


def test_python_registers_hold_the_map():
    from picklock import regs

    offsets = [regs.CONTROL, regs.STATUS, regs.BAND, regs.TRIM, regs.COUNT_SEARCH, regs.COUNT_TRIM,
               regs.TRIM_BOUNDS, regs.TRIM_K, regs.IRQ_ENABLE, regs.IRQ_STATUS]
    assert offsets == [0x00, 0x04, 0x08, 0x0C, 0x10, 0x14, 0x18, 0x1C, 0x20, 0x24]
    masks = [regs.STATUS_LOCK_MASK, regs.STATUS_CAL_FAIL_MASK, regs.STATUS_REF_PRESENT_MASK,
             regs.STATUS_REF_LOST_MASK, regs.STATUS_BUSY_MASK]
    assert masks == [1, 2, 4, 8, 16]
    resets = [regs.TRIM_K_K_RESET, regs.TRIM_BOUNDS_MIN_RESET, regs.TRIM_BOUNDS_MAX_RESET, regs.CONTROL_NSEL_RESET]
    assert resets == [624, 4, 160, 2]
    assert (regs.COUNT_TRIM_HIGH_SHIFT, regs.COUNT_TRIM_HIGH_MASK) == (16, 0x0FFF0000)
    assert (regs.CONTROL_NSEL_SHIFT, regs.CONTROL_NSEL_MASK) == (4, 0x30)
