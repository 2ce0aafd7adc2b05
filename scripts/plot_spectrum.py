#!/usr/bin/env python3
# ============================================================================
# plot_spectrum.py    spectrum plot of the sine run
# ============================================================================

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from spectrum import BH4_COEFFICIENTS, in_band_sndr  # noqa: E402

SAMPLE_RATE = 12.8e6


def main():
    folder, output = sys.argv[1], sys.argv[2]
    levels = np.loadtxt(os.path.join(folder, "sine_levels.txt"))
    result = in_band_sndr(levels, SAMPLE_RATE, 100e3, signal_bin=5)

    # full scale: a sine of amplitude 1 in levels, through the window's gain
    scale = (len(levels) * BH4_COEFFICIENTS[0] / 2) ** 2
    frequency = np.arange(len(result["power"])) * SAMPLE_RATE / len(levels)
    density = 10 * np.log10(result["power"] / scale + 1e-30)

    figure, axis = plt.subplots(figsize=(7, 4), dpi=100)
    axis.semilogx(frequency[1:], density[1:], linewidth=0.8)
    axis.axvline(100e3, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS (Blackman-Harris, 2048 samples)")
    axis.set_ylim(-160, 5)
    axis.grid(True, which="both", linewidth=0.3)
    axis.set_title(f"ktm_modulator schematic, sine bench at tt: SNDR {result['sndr_db']:.1f} dB in 100 kHz",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
