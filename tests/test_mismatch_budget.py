import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("mismatch_budget", ROOT / "benches" / "mismatch_budget.py")
budget = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(budget)

BLOCK = """.subckt demo a b vss
xnref a a vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; reference
xsuop a b vss vss sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xci a vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 ; not a transistor
X0 a b vss vss sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends demo"""


def quiet_names(text):
    return [line.split()[0] for line in text.splitlines() if budget.QUIET in line]


def test_only_the_group_keeps_its_mismatch():
    text = budget.quieten(BLOCK, r"xs\w*")
    assert quiet_names(text) == ["xnref", "X0"]
    assert "; reference" in text.splitlines()[1]
    assert budget.QUIET not in text.splitlines()[3]


def test_no_pattern_quietens_every_transistor():
    assert quiet_names(budget.quieten(BLOCK, None)) == ["xnref", "xsuop", "X0"]


def test_pattern_matches_whole_names():
    assert quiet_names(budget.quieten(BLOCK, r"xs")) == ["xnref", "xsuop", "X0"]


def test_every_group_names_some_device():
    for group, patterns in budget.GROUPS.items():
        if group == "none":
            continue
        text = budget.netlist(group, ROOT / "spice")
        kept = [line for line in text.splitlines() if budget.TRANSISTOR.match(line) and budget.QUIET not in line]
        assert kept, group


def test_unknown_subcircuit_fails():
    with pytest.raises(SystemExit):
        budget.subcircuit(BLOCK, "nokit_cell")
