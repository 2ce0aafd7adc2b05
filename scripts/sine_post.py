#!/usr/bin/env python3
# ============================================================================
# sine_post.py    SNDR of the whole-circuit sine run
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from levels import thermometer_levels  # noqa: E402
from spectrum import in_band_sndr  # noqa: E402
from wrdata import read_table  # noqa: E402

SAMPLE_RATE = 12.8e6
BAND = 100e3
RECORD = 2048
SIGNAL_BIN = 5          # 31.25 kHz in 2048 samples


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
    if len(sys.argv) > 1:
        folder = sys.argv[1]
    if len(sys.argv) > 2:
        vdd = float(sys.argv[2])
    if vdd is None:
        raise SystemExit("sine_post: SIGNOFF_VDD is not set")

    table = read_table(os.path.join(folder, "sine_bits.txt"), ["bit_hi", "bit_lo"])
    levels = thermometer_levels(table["bit_hi"], table["bit_lo"], vdd)
    if len(levels) != RECORD:
        raise SystemExit(f"sine_post: {len(levels)} samples, expected {RECORD}")

    result = in_band_sndr(levels, SAMPLE_RATE, BAND, signal_bin=SIGNAL_BIN)
    np.savetxt(os.path.join(folder, "sine_levels.txt"), levels, fmt="%d")
    print(f"sndr_db = {result['sndr_db']:.3f}")


if __name__ == "__main__":
    main()
