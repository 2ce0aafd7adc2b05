#!/usr/bin/env python3
# ============================================================================
# trim_run.py    offset before trim, and the trim span check
# ============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import benchlib  # noqa: E402
from levels import windowed_level  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CYCLES = 16


def offset_mv(code, header, folder, name):
    body = open(os.path.join(ROOT, "benches", "offset.sp")).read()
    title, rest = body.split("\n", 1)
    deck = title + "\n" + header + benchlib.netlist_include() + benchlib.fixture(code) + rest
    figures = benchlib.run_ngspice(deck, folder, name)
    start, end = benchlib.require(figures, ["v1_start", "v1_end"], name)
    return 1e3 * windowed_level([0.0] * CYCLES, start, end)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--span", action="store_true", help="codes 0, 32 and 63")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", os.getcwd())
    header = benchlib.corner_header()

    if arguments.span:
        low = offset_mv(0, header, folder, "offset_code0")
        middle = offset_mv(32, header, folder, "offset_code32")
        high = offset_mv(63, header, folder, "offset_code63")
        print(f"offset_code0_mv = {low:.4f}")
        print(f"offset_code32_mv = {middle:.4f}")
        print(f"offset_code63_mv = {high:.4f}")
        print(f"span_low_mv = {low - middle:.4f}")
        print(f"span_high_mv = {middle - high:.4f}")
        return

    print(f"offset_mv = {offset_mv(32, header, folder, 'offset_code32'):.4f}")


if __name__ == "__main__":
    main()
