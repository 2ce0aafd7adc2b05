#!/usr/bin/env python3
# ============================================================================
# cycle_post.py    CPU seconds of one whole-circuit cycle
# ============================================================================

import os
import re
import sys

CYCLES = 32


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    log = open(os.path.join(folder, "run.log")).read()
    seconds = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    points = re.search(r"Accepted timepoints = ([0-9]+)", log)
    if not seconds or not points:
        raise SystemExit("cycle_post: the log holds no analysis time")
    print(f"seconds_per_cycle = {float(seconds.group(1)) / CYCLES:.3f}")
    print(f"points_per_cycle = {int(points.group(1)) / CYCLES:.0f}")


if __name__ == "__main__":
    main()
