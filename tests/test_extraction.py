import os
import re
from pathlib import Path

import pytest

from picklock import extraction

CELL = """* extracted
.subckt core a b c vss
X1 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
X2 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
X3 a b vss sky130_fd_pr__cap_var_lvt
+ w=5 l=0.18
X4 a c vss sky130_fd_pr__cap_var_lvt w=5 l=0.18
X5 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.5
X6 b a c vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15
X7 b a c vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w=1 l=0.15
X8 b a c vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15 m=2
X9 b c sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X10 b c sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C1 a vss 1.5e-15
.ends
.subckt other a b
X1 a b sky130_fd_pr__cap_var_lvt w=5 l=0.18
X2 a b sky130_fd_pr__cap_var_lvt w=5 l=0.18
.ends
"""

# Two fingers of one transistor, written by the extraction in opposite orientations, with their
# junctions on out and vss of different sizes.
TWO_FINGERS = """.subckt cell out a vss
X1 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.4 pd=3 as=0.3 ps=2.6 w=1 l=0.15
X2 vss a out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2 w=1 l=0.15
.ends
"""


def instances(text, model):
    return sorted(line for line in text.splitlines() if model in line)


def test_two_fingers_in_either_orientation_carry_both_counts_and_their_junctions_on_each_node():
    text, before, after = extraction.merge_parallel(TWO_FINGERS, "cell")
    # out holds 0.4 + 0.2 um2 and 3 + 2 um, vss 0.3 + 0.3 um2 and 2.6 + 2.6 um, over two fingers.
    assert instances(text, "nfet_01v8") == [
        "X1 out a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.5 as=0.3 ps=2.6 w=1 l=0.15 m=2 mult=2"]
    assert (before, after) == (2, 1)
    reversed_order = TWO_FINGERS.replace("X1 out", "X0 out").splitlines()
    reversed_order[1], reversed_order[2] = reversed_order[2], reversed_order[1]
    text, _, _ = extraction.merge_parallel("\n".join(reversed_order), "cell")
    assert instances(text, "nfet_01v8") == [
        "X2 vss a out vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.5 w=1 l=0.15 m=2 mult=2"]


def test_equal_varactors_become_one_instance_with_m():
    text, before, after = extraction.merge_parallel(CELL, "core")
    core = text.split(".subckt other")[0]
    assert instances(core, "cap_var_lvt") == [
        "X1 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=3",
        "X4 a c vss sky130_fd_pr__cap_var_lvt w=5 l=0.18",
        "X5 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.5"]
    assert (before, after) == (11, 5)


def test_capacitors_carry_mf_and_a_multiplier_adds_to_the_count():
    text, _, _ = extraction.merge_parallel(CELL, "core")
    assert instances(text, "cap_mim") == ["X9 b c sky130_fd_pr__cap_mim_m3_1 l=2 w=2 m=2 mf=2"]
    # b holds 0.3 um2 and 2 um from each of four fingers; c 0.3 + 0.15 + 2 x 0.3 um2 and 2 + 1 + 2 x 2 um.
    assert instances(text, "nfet_01v8") == [
        "X6 b a c vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.2625 ps=1.75 w=1 l=0.15 m=4 mult=4"]


def test_a_transistor_on_one_node_shares_its_junctions_between_drain_and_source():
    cell = """.subckt cell vdd vss
X1 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=10 l=10
X2 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=11 as=3 ps=13 w=10 l=10
.ends
"""
    text, _, _ = extraction.merge_parallel(cell, "cell")
    assert instances(text, "nfet_01v8") == [
        "X1 vss vdd vss vss sky130_fd_pr__nfet_01v8 ad=2 pd=12 as=2 ps=12 w=10 l=10 m=2 mult=2"]


def test_wiring_and_other_cells_are_kept():
    text, _, _ = extraction.merge_parallel(CELL, "core")
    assert "C1 a vss 1.5e-15" in text
    other = text.split(".subckt other")[1]
    assert len(instances(other, "cap_var_lvt")) == 2


@pytest.mark.parametrize("text", [
    "",
    ".subckt nokit a\nR1 a 0 1k\n.ends\n",
    ".subckt core a b\nX1 a b sky130_fd_pr__cap_var_lvt w=5 l=0.18\n",
    ".subckt core a b\nX1 a b sky130_fd_pr__cap_var_lvt w=5 0.18\n.ends\n",
    ".subckt core a b\nX1 a b sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=two\n.ends\n",
    ".subckt core a b\nX1 a b sky130_fd_pr__cap_var_lvt w=5 l=0.18 vm=2\n.ends\n",
    ".subckt core a b\nX1 a b sky130_fd_pr__nokit_device w=5 l=0.18\n.ends\n",
    ".subckt core a b\nX1 a b a a sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n",
    ".subckt core a b\nX1 a b a a sky130_fd_pr__nfet_01v8 ad=0.3 pd=0.5 as=0.3 ps=2 w=1 l=0.15\n.ends\n",
    ".subckt core a b\nX1 a b a a sky130_fd_pr__nfet_01v8 ad=0.3 pd=two as=0.3 ps=2 w=1 l=0.15\n.ends\n",
    "+ w=5\n.subckt core a b\n.ends\n",
])
def test_a_missing_or_garbled_cell_fails(text):
    with pytest.raises(extraction.ExtractionError):
        extraction.merge_parallel(text, "core")


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert extraction.main(["extraction", str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "core"]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_every_varactor_of_the_cell_starts_at_mid_rail_and_no_other_device():
    text, _, _ = extraction.merge_parallel(CELL, "core")
    core, other = text.split(".subckt other")
    assert [line for line in core.splitlines() if line.startswith(".nodeset")] == [
        ".nodeset v(x1.p2)={vdd/2} v(x4.p2)={vdd/2} v(x5.p2)={vdd/2}"]
    assert ".nodeset" not in other
    text, _, _ = extraction.merge_parallel(TWO_FINGERS, "cell")
    assert ".nodeset" not in text


def kit_model(name):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models cannot be read"
    folder = Path(root) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "spice"
    found = sorted(folder.glob(f"sky130_fd_pr__{name}*.spice"))
    for path in found:
        text = path.read_text(errors="replace")
        if re.search(rf"^\.subckt\s+sky130_fd_pr__{name}\s", text, re.M | re.I):
            return text
    raise AssertionError(f"no subcircuit sky130_fd_pr__{name} under {folder}")


@pytest.mark.parametrize("name, count", [
    *((name, "mult") for name in extraction.TRANSISTORS + extraction.RESISTORS),
    *((name, "mf") for name in extraction.MIM)])
def test_the_kit_scales_its_mismatch_by_the_count_the_merge_sets(name, count):
    text = kit_model(name)
    assert re.search(rf"sqrt\([^)]*\b{count}\)", text), f"{name}'s mismatch does not read {count}"
