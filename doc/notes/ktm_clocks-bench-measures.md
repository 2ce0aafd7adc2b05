# clocks testbench: measures that silently failed

## Failure

The first run of the clocks testbench at ss_cold printed a worst rise of 10 ns and a smallest non-overlap gap of -693 ns, although each single edge measured correctly.

## Cause

Two ngspice habits. The parameter {vdd} is not expanded inside .control, so the thresholds built from it were undefined and every dependent measure failed. And vecmax takes the largest element of one vector. Called with two arguments it does not return the larger of two scalars.

## Fix

The supply is read back with a find at 1 ns and the thresholds are built from that value. The larger and smaller of two scalars are written as (a + b + abs(a - b))/2 and (a + b - abs(a - b))/2.
