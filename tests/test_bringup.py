import pytest

from picklock import bringup

FIGURES = """step = {step}
standins = pfd
preset_band = 20
iptrim_code = 12
start_frequency_error_pct = 0.0310
initial_error_ps = 1498.3
locked_error_ps = 5.99
locked_mean_error_ps = -4.70
loop_cpu_s = 210
step_cpu_s = 260
"""


def write(folder, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / bringup.FIGURES_FILE).write_text(text)
    return folder


def all_steps(tmp_path):
    return [write(tmp_path / f"step_{step}", FIGURES.format(step=step)) for step in range(1, bringup.STEPS + 1)]


def test_steps_bring_one_block_each_to_transistors():
    assert bringup.standins(1) == list(bringup.ORDER)
    assert bringup.standins(2) == list(bringup.ORDER[1:])
    assert bringup.standins(bringup.STEPS) == []
    assert [bringup.swapped(step) for step in (1, 2, 9)] == ["none", "bias", "vco_core"]
    for step in (0, bringup.STEPS + 1):
        with pytest.raises(bringup.BringupError):
            bringup.standins(step)


def test_summary_tabulates_every_step_in_order(tmp_path):
    folders = all_steps(tmp_path)
    lines, failed = bringup.summary(reversed(folders))
    assert failed == []
    assert lines[2] == "| 1 | none | 1498.3 | 5.99 | -4.70 |"
    assert lines[-1].startswith("| 9 | vco_core | 1498.3 |")
    assert len(lines) == 2 + bringup.STEPS


def test_failed_and_missing_steps_fail_the_summary(tmp_path):
    folders = all_steps(tmp_path)
    write(folders[7], "step = 8\nfailed = the ring still runs +0.200% from 1000 MHz after 3 passes\n")
    lines, failed = bringup.summary(folders[:8])
    assert "| 8 | div2_tspc | failed | | |" in lines
    assert "| 9 | vco_core | not run | | |" in lines
    assert any("step 8 failed: the ring" in reason for reason in failed)
    assert any("step 9 left no record" in reason for reason in failed)


@pytest.mark.parametrize("text", [
    "",
    "step = 3\ninitial_error_ps = 1498.3\nlocked_error_ps = 5.99\n",
    "step = 3\ninitial_error_ps = 1498.3\nlocked_error_ps = nan\nlocked_mean_error_ps = 1\n",
    "step = 3\ninitial_error_ps 1498.3\nlocked_error_ps = 5.99\nlocked_mean_error_ps = 1\n",
])
def test_garbled_records_fail(tmp_path, text):
    folder = write(tmp_path / "step", text)
    _, failed = bringup.summary([folder])
    assert any(str(folder) in reason for reason in failed)


def test_step_without_a_loop_run_records_its_failure(tmp_path):
    output = tmp_path / "step_9"
    write(output, FIGURES.format(step=9))
    assert bringup.main(["bringup", str(tmp_path / "no_run"), "9", str(output)]) == 1
    record = bringup.read_record(output)
    assert record["step"] == "9" and "no_run" in record["failed"]
    assert bringup.main(["bringup", "summary", str(output)]) == 1
