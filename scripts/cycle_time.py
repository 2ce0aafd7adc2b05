#!/usr/bin/env python3
# ============================================================================
# cycle_time.py    CPU time of one whole-circuit cycle at a corner
# ============================================================================

import re
import subprocess
import sys


def main():
    corner = sys.argv[1] if len(sys.argv) > 1 else "ss_cold"
    result = subprocess.run(["signoff", "sim", "signoff/modulator.toml", "cycle", "--corner", corner],
                            check=True, capture_output=True, text=True)
    match = re.search(r"seconds_per_cycle=([0-9.]+)", result.stdout)
    if not match:
        raise SystemExit(f"cycle_time: no time in\n{result.stdout}")
    per_cycle = float(match.group(1))
    print(f"{corner}: {per_cycle:.2f} s of CPU a cycle, {2112 * per_cycle / 60:.0f} minutes for the sine run")


if __name__ == "__main__":
    main()
