# ============================================================================
# test_levels.py    thermometer decoding and windowed DC level
# ============================================================================

import numpy as np
import pytest

from levels import thermometer_levels, windowed_level

VDD = 1.8


def ideal_loop(u, cycles, v1=0.0):
    """First integrator and 3-level quantizer in difference equations."""
    levels, v1_trace = [], [v1]
    for _ in range(cycles):
        level = 1 if v1 > 0.15 else (-1 if v1 < -0.15 else 0)
        v1 = v1 + 0.5 * (u - 0.6 * level)
        levels.append(level)
        v1_trace.append(v1)
    return np.array(levels), np.array(v1_trace)


@pytest.mark.parametrize("u", [0.0, 0.3, -0.137, 0.0004])
def test_window_of_an_ideal_loop_is_exact(u):
    levels, v1 = ideal_loop(u, 48 + 17)
    window = slice(17, 17 + 48)
    assert windowed_level(levels[window], v1[17], v1[17 + 48]) == pytest.approx(u, abs=1e-12)


def test_integrator_change_has_weight_cf1_over_cs():
    levels = np.zeros(48)
    assert windowed_level(levels, 0.0, 0.024) == pytest.approx(0.001, abs=1e-15)
    assert windowed_level(levels, 0.024, 0.0) == pytest.approx(-0.001, abs=1e-15)


def test_mean_level_carries_full_scale():
    levels = np.array([1, 0] * 24)
    assert windowed_level(levels, 0.1, 0.1) == pytest.approx(0.3, abs=1e-15)
    assert windowed_level(-levels, 0.1, 0.1) == pytest.approx(-0.3, abs=1e-15)


@pytest.mark.parametrize("levels", [[], [2, 0], [0.5, 1]])
def test_bad_windows_fail(levels):
    with pytest.raises(ValueError):
        windowed_level(np.array(levels), 0.0, 0.0)


def test_missing_v1_fails():
    with pytest.raises(ValueError):
        windowed_level(np.zeros(48), float("nan"), 0.0)


def test_thermometer_codes():
    high = np.array([VDD, 0.0, 0.0])
    low = np.array([VDD, VDD, 0.0])
    assert list(thermometer_levels(high, low, VDD)) == [1, 0, -1]


def test_swapped_outputs_fail():
    with pytest.raises(ValueError):
        thermometer_levels(np.array([VDD, 0.0]), np.array([0.0, 0.0]), VDD)


def test_undecided_sample_fails():
    with pytest.raises(ValueError):
        thermometer_levels(np.array([0.9]), np.array([VDD]), VDD)


def test_unequal_records_fail():
    with pytest.raises(ValueError):
        thermometer_levels(np.array([VDD, VDD]), np.array([VDD]), VDD)
