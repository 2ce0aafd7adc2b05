# ============================================================================
# test_overload_post.py    overload peak and recovery on made-up records
# ============================================================================

import os
import subprocess
import sys

import numpy as np

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "overload_post.py")
VDD = 1.8
LENGTH = 160


def record(folder, peak_sign=1.0, late_cycles=0):
    """Full scale for 64 cycles, then an ideal first-order loop at +0.3 V."""
    v1, v2 = [0.0], np.zeros(LENGTH)
    levels = []
    for k in range(LENGTH):
        u = 0.6 if k < 64 else 0.3
        level = 1 if v1[-1] > 0.15 else (-1 if v1[-1] < -0.15 else 0)
        if k < 64 + late_cycles:
            level = 1
        v1.append(v1[-1] + 0.5 * (u - 0.6 * level))
        levels.append(level)
    v2[40] = peak_sign * 0.31
    v2[41] = -peak_sign * 0.2
    levels = np.array(levels)
    v1 = np.clip(np.array(v1[:LENGTH]), -0.3, 0.3) if late_cycles == 0 else np.array(v1[:LENGTH])
    rows = [" time bit_hi bit_lo vdd xdut.v1p xdut.v1n xdut.v2p xdut.v2n ibias"]
    for k in range(LENGTH):
        high = VDD if levels[k] > 0 else 0.0
        low = VDD if levels[k] >= 0 else 0.0
        rows.append(f" {k * 78.125e-9:.6e} {high} {low} {VDD} {0.98 + v1[k] / 2:.6f} {0.98 - v1[k] / 2:.6f}"
                    f" {0.98 + v2[k] / 2:.6f} {0.98 - v2[k] / 2:.6f} 0.7")
    (folder / "overload_samples.txt").write_text("\n".join(rows) + "\n")


def run(folder):
    result = subprocess.run([sys.executable, SCRIPT, str(folder)], capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_peak_is_the_largest_magnitude_of_either_sign(tmp_path):
    record(tmp_path, peak_sign=1.0)
    _, positive = run(tmp_path)
    record(tmp_path, peak_sign=-1.0)
    _, negative = run(tmp_path)
    assert positive["v2_peak_mv"] == negative["v2_peak_mv"] == 310.0


def test_late_loop_counts_its_cycles(tmp_path):
    record(tmp_path, late_cycles=0)
    code, prompt = run(tmp_path)
    record(tmp_path, late_cycles=6)
    code, late = run(tmp_path)
    assert code == 0
    assert late["recovery_cycles"] > prompt["recovery_cycles"]


def test_missing_record_fails(tmp_path):
    code, _ = run(tmp_path)
    assert code != 0
