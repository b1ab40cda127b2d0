import shutil
from pathlib import Path

import pytest

from picklock import netlist

CASES = Path(__file__).parent / "cases"

# Digest of digest_cells.spice over digest_top.spice, from the code that fitted the committed sets
CASE_DIGEST = "b8c6cbe44319bcec8c5c1b1e5910b3a3ea02e5c08ec91a205910228788acbf18"


@pytest.fixture
def case_root(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    shutil.copy(CASES / "digest_top.spice", tmp_path / "spice" / "picklock.spice")
    (tmp_path / "benches" / "standin").mkdir(parents=True)
    shutil.copy(netlist.ROOT / "benches" / "standin" / "div_mmd.spice", tmp_path / "benches" / "standin")
    monkeypatch.setattr(netlist, "ROOT", tmp_path)
    return tmp_path


def test_strip_subcircuits_drops_only_the_named_ones():
    text = ".subckt pfd a b\nx1 a b inv\n.ends pfd\n.SUBCKT bias c\nr1 c 0 1k\n.ENDS\nv1 a 0 1\n"
    kept = netlist.strip_subcircuits(text, ["bias"])
    assert ".subckt pfd a b" in kept and "x1 a b inv" in kept and "v1 a 0 1" in kept
    assert "bias" not in kept and "r1" not in kept


def test_netlist_takes_listed_cells_from_the_signed_off_netlist(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt pfd a b\n* signed-off pfd\n.ends\n.subckt vco_core a b\n* drawn core\n.ends\n")
    text = netlist.netlist_text(cells)
    assert "* signed-off pfd" in text
    assert ".subckt picklock" in text
    assert text.lower().count(".subckt vco_core") == 1 and "* drawn core" in text
    with pytest.raises(netlist.NetlistError):
        netlist.netlist_text(cells, ["nokit_block"])


def test_digest_keeps_its_value(case_root):
    assert netlist.netlist_digest(CASES / "digest_cells.spice") == CASE_DIGEST


def test_digest_ignores_comments_blank_lines_and_indent(case_root, tmp_path):
    text = (CASES / "digest_cells.spice").read_text()
    edited = tmp_path / "edited.spice"
    edited.write_text("* another comment\n\n" + text.replace("   x2", "x2").replace("\n\n", "\n"))
    assert netlist.netlist_digest(edited) == CASE_DIGEST


@pytest.mark.parametrize("old, new", [("1.5f", "1.6f"), ("m=4", "m=2"), ("ph1 ph3", "ph3 ph1")])
def test_digest_changes_with_a_device(case_root, tmp_path, old, new):
    edited = tmp_path / "edited.spice"
    edited.write_text((CASES / "digest_cells.spice").read_text().replace(old, new, 1))
    assert netlist.netlist_digest(edited) != CASE_DIGEST


def test_digest_covers_the_top_level(case_root):
    top = case_root / "spice" / "picklock.spice"
    top.write_text(top.read_text().replace(".ends picklock", "cclk clk_out vss 200f\n.ends picklock"))
    assert netlist.netlist_digest(CASES / "digest_cells.spice") != CASE_DIGEST



def test_levels_hold_each_bit_through_1k():
    assert netlist.levels("band", 3, 0b110, 1.8).splitlines() == [
        "vband0 band0_s 0 0.0", "rband0 band0_s band0 1k",
        "vband1 band1_s 0 1.8", "rband1 band1_s band1 1k",
        "vband2 band2_s 0 1.8", "rband2 band2_s band2 1k",
    ]


def test_levels_take_bit_zero_as_the_least_significant():
    lines = netlist.levels("nsel", 2, 1, 1.62).splitlines()
    assert lines[0] == "vnsel0 nsel0_s 0 1.62" and lines[2] == "vnsel1 nsel1_s 0 0.0"


def test_noiseless_levels_quiet_only_the_resistors():
    lines = netlist.levels("iptrim", 2, 2, 1.8, suffix="_b", noiseless=True).splitlines()
    assert lines == ["viptrim0_b iptrim0_b_s 0 0.0", "riptrim0_b iptrim0_b_s iptrim0_b 1k noisy=0",
                     "viptrim1_b iptrim1_b_s 0 1.8", "riptrim1_b iptrim1_b_s iptrim1_b 1k noisy=0"]
