# ============================================================================
# test_sine_post.py    sine post-processing on an ideal loop's bitstream
# ============================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts", "sine_post.py")
VDD = 1.8


def ideal_modulator(u):
    """Loop equations of the shifted-loop-delay modulator, ideal parts."""
    a, c1, c2, c3 = 0.5, 4 / 15, 2 / 15, 2 / 15
    v1 = v2 = 0.0
    levels = []
    for sample in u:
        level = 1 if v2 > 0.04 else (-1 if v2 < -0.04 else 0)
        v1 += a * (sample - 0.6 * level)
        v2 += c1 * v1 + c2 * sample - c3 * 0.6 * level
        levels.append(level)
    return np.array(levels)


def bitstream_file(folder, levels, swap=False):
    high = np.where(levels > 0, VDD, 0.0)
    low = np.where(levels >= 0, VDD, 0.0)
    if swap:
        high, low = low, high
    rows = [" time bit_hi bit_lo"]
    rows += [f" {k * 78.125e-9:.6e} {h:.4e} {l:.4e}" for k, (h, l) in enumerate(zip(high, low))]
    (folder / "sine_bits.txt").write_text("\n".join(rows) + "\n")


def run(folder):
    return subprocess.run([sys.executable, SCRIPT, str(folder), str(VDD)], capture_output=True, text=True)


def sine(cycles=2112):
    n = np.arange(cycles)
    return 0.6 * 10 ** (-3 / 20) * np.sin(2 * np.pi * 31.25e3 * n / 12.8e6)


def test_ideal_loop_reads_its_planned_sndr(tmp_path):
    bitstream_file(tmp_path, ideal_modulator(sine())[64:])
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    value = float(result.stdout.split("sndr_db =")[1])
    assert 76.0 < value < 83.0


def test_half_scale_reads_lower(tmp_path):
    bitstream_file(tmp_path, ideal_modulator(sine())[64:])
    full = float(run(tmp_path).stdout.split("=")[1])
    bitstream_file(tmp_path, ideal_modulator(sine() / 2)[64:])
    half = float(run(tmp_path).stdout.split("=")[1])
    assert 3.0 < full - half < 9.0


def test_swapped_outputs_fail(tmp_path):
    bitstream_file(tmp_path, ideal_modulator(sine())[64:], swap=True)
    assert run(tmp_path).returncode != 0


def test_short_record_fails(tmp_path):
    bitstream_file(tmp_path, ideal_modulator(sine())[64:2000])
    assert run(tmp_path).returncode != 0


def test_missing_record_fails(tmp_path):
    assert run(tmp_path).returncode != 0
