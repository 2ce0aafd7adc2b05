# ============================================================================
# spectrum.py    windowed spectrum and in-band SNDR of a bitstream
# ============================================================================

import numpy as np

# 4-term Blackman-Harris, main lobe +/-4 bins, side lobes below -92 dB
BH4_COEFFICIENTS = (0.35875, 0.48829, 0.14128, 0.01168)
MAIN_LOBE_BINS = 4


def blackman_harris4(length):
    if length < 8:
        raise ValueError(f"a window needs at least 8 samples, got {length}")
    phase = 2.0 * np.pi * np.arange(length) / length
    a0, a1, a2, a3 = BH4_COEFFICIENTS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def power_spectrum(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise ValueError("samples must be one-dimensional")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold a value that is not finite")
    window = blackman_harris4(len(samples))
    spectrum = np.fft.rfft(samples * window)
    return np.abs(spectrum) ** 2


def in_band_sndr(samples, sample_rate, band, signal_bin=None):
    """SNDR in dB over 0..band; DC and signal lobes are left out of the noise."""
    power = power_spectrum(samples)
    length = len(samples)
    band_edge = int(np.floor(band * length / sample_rate))
    if band_edge <= 2 * MAIN_LOBE_BINS:
        raise ValueError("the band holds too few bins for this record")

    if signal_bin is None:
        search = power[MAIN_LOBE_BINS:band_edge + 1]
        signal_bin = MAIN_LOBE_BINS + int(np.argmax(search))
    if not MAIN_LOBE_BINS <= signal_bin <= band_edge:
        raise ValueError(f"signal bin {signal_bin} is not inside the band")

    bins = np.arange(band_edge + 1)
    dc_lobe = bins < MAIN_LOBE_BINS
    signal_lobe = np.abs(bins - signal_bin) <= MAIN_LOBE_BINS
    in_band = power[:band_edge + 1]
    signal_power = in_band[signal_lobe].sum()
    noise_power = in_band[~signal_lobe & ~dc_lobe].sum()
    if noise_power <= 0.0:
        raise ValueError("no noise power in the band")

    return {
        "sndr_db": 10.0 * np.log10(signal_power / noise_power),
        "signal_bin": signal_bin,
        "band_edge_bin": band_edge,
        "power": power,
    }
