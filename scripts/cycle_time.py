#!/usr/bin/env python3
# ============================================================================
# cycle_time.py    CPU time of one whole-circuit cycle at a corner
# ============================================================================

import re
import subprocess
import sys

CYCLES = 32


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss_cold"
    subprocess.run(["signoff", "sim", "signoff/modulator.toml", "cycle", "--corner", corner], check=True)
    log = open(f"build/signoff/modulator.sim.cycle/spec/cycle/{corner}/run.log").read()
    seconds = re.search(r"Total analysis time \(seconds\) = ([0-9.]+)", log)
    points = re.search(r"Accepted timepoints = ([0-9]+)", log)
    if not seconds or not points:
        raise SystemExit("cycle_time: the log holds no analysis time")
    per_cycle = float(seconds.group(1)) / CYCLES
    print(f"{corner}: {per_cycle:.2f} s a cycle, {int(points.group(1)) / CYCLES:.0f} time points a cycle, "
          f"{2112 * per_cycle / 60:.0f} minutes for the 2112-cycle sine run")


if __name__ == "__main__":
    main()
