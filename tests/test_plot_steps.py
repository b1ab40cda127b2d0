import subprocess
import sys

import pytest


@pytest.mark.parametrize("module", ["picklock.plot_lock", "picklock.plot_noise", "picklock.plot_vco"])
def test_plot_without_a_run_fails_in_one_line(tmp_path, module):
    output = tmp_path / "plot.png"
    result = subprocess.run([sys.executable, "-m", module, str(tmp_path / "no_run"), str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert len(result.stderr.strip().splitlines()) == 1
    assert "no_run" in result.stderr
    assert not output.exists()
