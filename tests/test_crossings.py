import pytest

from picklock import crossings

PENDING = """vco_core:drc:vco_core/licon.16         tool: Magic's full rules
picklock:spec:frac_divider_counts            not built yet: the multi-modulus divider
"""
DIVIDER = """divider ss_cold: cpu_s=114.8, miscounts=0
row divider_counts, met on the schematic: 0 periods (at most 0) at ss_cold
row frac_divider_counts, not measured: 1 of 1 runs gave no value
Not a sign-off. Schematic of div2_tspc; runs in build/crossings/divider_ss_cold/spec
crossing run failed: divider at ss_cold
"""
PFDCP_MISSED = """pfdcp ss_cold: static_phase_error_ps=130.2
row static_phase_error, missed on the schematic: 130.2 ps (at most 100) at ss_cold
Not a sign-off. Schematic of pfd; runs in build/crossings/pfdcp_ss_cold/spec
crossing run failed: pfdcp at ss_cold
"""
TAPS = """taps ss_cold: tap_settle_up_ns=93.5
Not a sign-off. Schematic of bias; runs in build/crossings/taps_ss_cold/spec
"""


def logs(tmp_path, **texts):
    (tmp_path / "pending").write_text(PENDING)
    paths = []
    for name, text in texts.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        paths.append(str(path))
    return [str(tmp_path / "pending"), *paths]


def test_pending_rows_are_read_from_spec_keys_only(tmp_path):
    (tmp_path / "pending").write_text(PENDING)
    assert crossings.pending_rows(tmp_path / "pending") == {"frac_divider_counts"}


def test_a_run_missing_only_a_pending_row_is_open(tmp_path):
    lines, verdict = crossings.judge(logs(tmp_path, divider=DIVIDER)[1], {"frac_divider_counts"})
    assert verdict == "open"
    assert lines == ["divider: row frac_divider_counts not measured, pending: 1 of 1 runs gave no value"]


def test_a_missed_row_fails_whatever_the_order(tmp_path, capsys):
    arguments = logs(tmp_path, pfdcp=PFDCP_MISSED, taps=TAPS, divider=DIVIDER)
    assert crossings.main(["crossings", *arguments]) == 1
    assert crossings.main(["crossings", arguments[0], *reversed(arguments[1:])]) == 1
    output = capsys.readouterr().out
    assert "pfdcp: row static_phase_error missed: 130.2 ps" in output
    assert "1 passed, 1 open on pending rows only, 1 failed" in output


def test_clean_and_open_runs_pass(tmp_path):
    assert crossings.main(["crossings", *logs(tmp_path, taps=TAPS, divider=DIVIDER)]) == 0


@pytest.mark.parametrize("text", [
    "taps ss_cold: tap_settle_up_ns=93.5\ncrossing run failed: taps at ss_cold\n",
    "taps ss_cold: tap_settle_up_ns=93.5\n",
    "",
])
def test_a_failed_or_unfinished_run_without_a_row_fails(tmp_path, text):
    assert crossings.main(["crossings", *logs(tmp_path, taps=text)]) == 1


def test_missing_log_or_pending_list_fails(tmp_path):
    arguments = logs(tmp_path, taps=TAPS)
    assert crossings.main(["crossings", arguments[0], str(tmp_path / "gone.txt")]) == 1
    assert crossings.main(["crossings", str(tmp_path / "no_pending"), arguments[1]]) == 1
