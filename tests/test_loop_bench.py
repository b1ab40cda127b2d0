import pytest

from picklock import loop_bench


def test_strip_subcircuits_drops_only_the_named_ones():
    text = ".subckt pfd a b\nx1 a b inv\n.ends pfd\n.SUBCKT bias c\nr1 c 0 1k\n.ENDS\nv1 a 0 1\n"
    kept = loop_bench.strip_subcircuits(text, ["bias"])
    assert ".subckt pfd a b" in kept and "x1 a b inv" in kept and "v1 a 0 1" in kept
    assert "bias" not in kept and "r1" not in kept


def test_printed_reads_the_named_figure():
    output = "note: f_mhz_low = 3\n f_mhz = 1012.5\n"
    assert loop_bench.printed(output, "f_mhz") == pytest.approx(1012.5)


@pytest.mark.parametrize("output", ["t1 = 2e-9\n", "f_mhz = nan\n", "f_mhz = fast\n"])
def test_printed_fails_on_a_missing_or_garbled_figure(output):
    with pytest.raises(loop_bench.BenchError):
        loop_bench.printed(output, "f_mhz")


def test_trim_code_sets_the_bandwidth_from_the_proportional_gain():
    # 2 pi 20 1.6 MHz / 80 MHz/V = 2.51 V of Ip*Rp, which is 15.7 units of 0.16 V
    assert loop_bench.trim_code(80.0, 1.8) == 8
    assert loop_bench.trim_code(40.0, 1.8) == 23
    assert loop_bench.trim_code(400.0, 1.8) == 0
    assert loop_bench.trim_code(10.0, 1.8) == 31
