import pytest

from picklock import plot_vco

SCHEMATIC = ".subckt vco_core a b\nxs1 a b vco_stage_inv\n.ends\n.subckt vco_stage_inv a b\n.ends\n"
EXTRACTED = ".subckt vco_core a b\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"


@pytest.mark.parametrize("text, label", [(SCHEMATIC, "schematic"), (EXTRACTED, "extracted core")])
def test_source_names_what_the_run_simulated(tmp_path, text, label):
    (tmp_path / "cells.spice").write_text(text)
    assert plot_vco.source(tmp_path) == label


def test_source_fails_without_the_core(tmp_path):
    with pytest.raises(OSError):
        plot_vco.source(tmp_path)
    (tmp_path / "cells.spice").write_text(".subckt nokit_core a b\n.ends\n")
    with pytest.raises(ValueError):
        plot_vco.source(tmp_path)
