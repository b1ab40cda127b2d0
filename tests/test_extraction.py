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
C1 a vss 1.5e-15
.ends
.subckt other a b
X1 a b sky130_fd_pr__cap_var_lvt w=5 l=0.18
X2 a b sky130_fd_pr__cap_var_lvt w=5 l=0.18
.ends
"""


def instances(text, model):
    return sorted(line for line in text.splitlines() if model in line)


def test_equal_fingers_become_one_multiplied_device():
    text, before, after = extraction.merge_parallel(CELL, "core")
    varactors = instances(text.split(".subckt other")[0], "cap_var_lvt")
    assert "X1 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.18 m=3" in varactors
    assert "X4 a c vss sky130_fd_pr__cap_var_lvt w=5 l=0.18" in varactors
    assert "X5 a b vss sky130_fd_pr__cap_var_lvt w=5 l=0.5" in varactors
    assert len(varactors) == 3
    assert (before, after) == (9, 5)


def test_a_multiplier_adds_to_the_count_and_other_junctions_stay_apart():
    text, _, _ = extraction.merge_parallel(CELL, "core")
    transistors = instances(text, "nfet_01v8")
    assert "X6 b a c vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.3 ps=2 w=1 l=0.15 m=3" in transistors
    assert "X7 b a c vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2 as=0.15 ps=1 w=1 l=0.15" in transistors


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
    "+ w=5\n.subckt core a b\n.ends\n",
])
def test_a_missing_or_garbled_cell_fails(text):
    with pytest.raises(extraction.ExtractionError):
        extraction.merge_parallel(text, "core")


def test_the_command_fails_on_a_missing_file(tmp_path):
    assert extraction.main(["extraction", str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "core"]) == 1
    assert not (tmp_path / "out.spice").exists()
