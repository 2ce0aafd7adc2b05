#!/usr/bin/env python3
# ============================================================================
# levels_run.py    DC levels at 0 V and +0.3 V with the typical trim code
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
from levels import thermometer_levels, windowed_level  # noqa: E402
from trim_run import offset_mv  # noqa: E402
from wrdata import read_table  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WINDOW = 48
FIRST_WINDOW = 48       # cycles 48..95 at 0 V
SECOND_WINDOW = 112     # cycles 112..159 at +0.3 V, 16 cycles after the step
HIGH_INPUT = 0.3


def nearest_code(at_32, at_40):
    """Code that cancels the offset read at code 32, from the step between codes 32 and 40."""
    step = (at_32 - at_40) / 8
    if not 0.2 < step < 0.6:
        raise ValueError(f"trim step of {step:.3f} mV is not a working trim")
    return min(63, max(0, 32 + round(at_32 / step))), step


def typical_code(folder):
    """Nearest code from the typical offset and the measured trim step."""
    header = benchlib.typical_header()
    at_32 = offset_mv(32, header, folder, "typical_offset_code32")
    at_40 = offset_mv(40, header, folder, "typical_offset_code40")
    code, step = nearest_code(at_32, at_40)
    return code, at_32, step


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    code, typical_offset, step = typical_code(folder)

    body = open(os.path.join(ROOT, "benches", "levels.sp")).read()
    title, rest = body.split("\n", 1)
    rest = rest.replace("$ROOT", ROOT)
    deck = title + "\n" + benchlib.corner_header() + benchlib.netlist_include() + benchlib.fixture(code) + rest
    figures = benchlib.run_ngspice(deck, folder, "levels_corner")
    w0_start, w0_end, w1_start, w1_end = benchlib.require(
        figures, ["v1_w0_start", "v1_w0_end", "v1_w1_start", "v1_w1_end"], "levels_corner")

    table = read_table(os.path.join(folder, "levels_bits.txt"), ["bit_hi", "bit_lo"])
    if len(table["bit_hi"]) < SECOND_WINDOW + WINDOW:
        raise RuntimeError(f"levels_corner: {len(table['bit_hi'])} cycles, expected {SECOND_WINDOW + WINDOW}")

    # only the windows are decoded: the latches start in any state
    def window_levels(first):
        cycles = slice(first, first + WINDOW)
        return thermometer_levels(table["bit_hi"][cycles], table["bit_lo"][cycles], vdd)

    zero = windowed_level(window_levels(FIRST_WINDOW), w0_start, w0_end)
    high = windowed_level(window_levels(SECOND_WINDOW), w1_start, w1_end)

    print(f"typical_code = {code}")
    print(f"typical_offset_mv = {typical_offset:.4f}")
    print(f"trim_step_mv = {step:.4f}")
    print(f"level_zero_mv = {1e3 * zero:.4f}")
    print(f"level_high_mv = {1e3 * high:.4f}")
    print(f"error_zero_mv = {abs(1e3 * zero):.4f}")
    print(f"error_high_mv = {abs(1e3 * (high - HIGH_INPUT)):.4f}")


if __name__ == "__main__":
    main()
