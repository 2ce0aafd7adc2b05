# ktm_clocks: boosted level lost to a ground-referred load

## Failure

The first cut of the boosted drivers used 3.0 pF for b1v and b2v, 1.15 pF for the delayed vcm and t8 drivers and 1.57 pF for the DAC drivers. At ss_cold the clocks testbench gave 1.385 V above vcm on b1v and dac_pr, which is 14.5% below VDD (1.62 V), against a bar of 15%.

## Cause

The sizing assumed that the gate load only shares the VDD step of the capacitor, which would lose Cl VDD / Cb. The gate load returns to ground (or to a channel that the gate itself must first lift from 0 V), so the charge that the capacitor hands over is Cl times the full high level, node plus VDD. The droop is therefore Cl (node + VDD) / Cb, about 2.6 times larger for vcm and 2.7 times for refp.

## Fix

The capacitors were resized to about 13 times Cl: 4.4 pF (b1v, b2v), 1.7 pF (b1dv, b2dv, b1dt), 2.5 pF (dac_pr, dac_nr) and 2.2 pF (dac_z). The ss_cold level of b1v rose to 1.44 V above vcm, 11% below VDD.
