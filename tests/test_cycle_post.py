# ============================================================================
# test_cycle_post.py    cycle cost from an ngspice log
# ============================================================================

import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "cycle_post.py")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)


def test_time_is_divided_by_the_cycles(tmp_path):
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 64.0\nAccepted timepoints = 4800\n")
    result = run(tmp_path)
    assert "seconds_per_cycle = 2.000" in result.stdout
    assert "points_per_cycle = 150" in result.stdout


def test_log_without_a_time_fails(tmp_path):
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
    assert run(tmp_path).returncode != 0


def test_missing_log_fails(tmp_path):
    assert run(tmp_path).returncode != 0
