#!/usr/bin/env python3
# ============================================================================
# overload_post.py    V2 peak at full scale and the cycles to recover
# ============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from startup import decode_levels, settle_cycles  # noqa: E402
from wrdata import read_table  # noqa: E402

STEP_CYCLE = 64         # input leaves full scale here
RECOVERED_INPUT = 0.3   # V


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    names = ["bit_hi", "bit_lo", "vdd", "xdut.v1p", "xdut.v1n", "xdut.v2p", "xdut.v2n", "ibias"]
    table = read_table(os.path.join(folder, "overload_samples.txt"), names)
    if len(table["vdd"]) < STEP_CYCLE + 64:
        raise SystemExit("overload_post: the record is too short")
    vdd = table["vdd"][-1]

    v2 = table["xdut.v2p"] - table["xdut.v2n"]
    held = slice(16, STEP_CYCLE + 1)
    print(f"v2_peak_mv = {1e3 * np.max(np.abs(v2[held])):.2f}")

    after = slice(STEP_CYCLE + 1, None)
    levels = decode_levels(table["bit_hi"][after], table["bit_lo"][after], vdd)
    cycles, _ = settle_cycles(levels, table["xdut.v1p"][after], table["xdut.v1n"][after],
                              table["xdut.v2p"][after], table["xdut.v2n"][after],
                              table["ibias"][after], RECOVERED_INPUT)
    print(f"recovery_cycles = {cycles + 1}")


if __name__ == "__main__":
    main()
