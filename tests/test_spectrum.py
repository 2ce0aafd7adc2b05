# ============================================================================
# test_spectrum.py    windowed SNDR against signals with known answers
# ============================================================================

import numpy as np
import pytest

from spectrum import blackman_harris4, in_band_sndr

RATE = 12.8e6
BAND = 100e3
LENGTH = 2048


def tones(amplitudes_and_bins, length=LENGTH, phase=0.3):
    n = np.arange(length)
    total = np.zeros(length)
    for amplitude, frequency_bin in amplitudes_and_bins:
        total += amplitude * np.sin(2 * np.pi * frequency_bin * n / length + phase)
    return total


def test_window_is_the_four_term_blackman_harris():
    window = blackman_harris4(LENGTH)
    assert window[0] == pytest.approx(0.00006, abs=1e-6)
    assert window[LENGTH // 2] == pytest.approx(1.0, abs=1e-12)
    assert window.mean() == pytest.approx(0.35875, abs=1e-12)


def test_second_tone_gives_the_amplitude_ratio():
    result = in_band_sndr(tones([(0.5, 5), (0.5e-3, 13)]), RATE, BAND, signal_bin=5)
    assert result["sndr_db"] == pytest.approx(60.0, abs=0.05)
    assert result["band_edge_bin"] == 16


def test_factor_of_two_in_the_error_costs_six_db():
    single = in_band_sndr(tones([(0.5, 5), (0.5e-3, 13)]), RATE, BAND, signal_bin=5)
    double = in_band_sndr(tones([(0.5, 5), (1.0e-3, 13)]), RATE, BAND, signal_bin=5)
    assert single["sndr_db"] - double["sndr_db"] == pytest.approx(6.02, abs=0.05)


def test_tone_out_of_band_is_not_counted():
    outside = in_band_sndr(tones([(0.5, 5), (0.5e-3, 13), (0.5, 40)]), RATE, BAND, signal_bin=5)
    assert outside["sndr_db"] == pytest.approx(60.0, abs=0.05)


def test_error_power_adds_over_the_band():
    spread = tones([(0.5, 5)]) + tones([(0.5e-3, 13)], phase=0.3) + tones([(0.5e-3, 13)], phase=0.3 + np.pi / 2)
    result = in_band_sndr(spread, RATE, BAND, signal_bin=5)
    assert result["sndr_db"] == pytest.approx(56.99, abs=0.05)


def test_signal_bin_is_found_and_sign_does_not_matter():
    positive = in_band_sndr(tones([(0.5, 5), (0.5e-3, 13)]), RATE, BAND)
    negative = in_band_sndr(-tones([(0.5, 5), (0.5e-3, 13)]), RATE, BAND)
    assert positive["signal_bin"] == 5
    assert negative["sndr_db"] == pytest.approx(positive["sndr_db"], abs=1e-9)


def test_larger_tone_is_taken_as_signal_in_either_order():
    first = in_band_sndr(tones([(0.5, 5), (0.05, 12)]), RATE, BAND)
    second = in_band_sndr(tones([(0.05, 5), (0.5, 12)]), RATE, BAND)
    assert first["signal_bin"] == 5
    assert second["signal_bin"] == 12


@pytest.mark.parametrize("bad", [np.array([1.0, np.nan] * 1024), np.ones((2, 1024)), np.ones(4)])
def test_garbled_records_fail(bad):
    with pytest.raises(ValueError):
        in_band_sndr(bad, RATE, BAND, signal_bin=5)


def test_signal_outside_the_band_fails():
    with pytest.raises(ValueError):
        in_band_sndr(tones([(0.5, 5)]), RATE, BAND, signal_bin=40)
