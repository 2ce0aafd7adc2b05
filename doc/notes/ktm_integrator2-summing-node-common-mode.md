# ktm_integrator2: summing-node common mode without a DC level

## Failure

In the supply-ramp run the OTA2 inputs (sa, sb) did not settle. They passed vcm at cycle 28 and were still rising at cycle 127, at 1.094 V (ss_hot) and 1.105 V (ss_cold), with a time constant of about 40 cycles.

## Cause

In phase 1 the two C21 left plates were only shorted to each other, so their common mode was whatever the plates held, less the charge that the switches injected each time they opened. In phase 2 the plates jumped back to the common mode of V1 and carried the difference into sa and sb through the right plates. Nothing set the common mode of the pair, so the injection accumulated.

## Fix

In phase 1 each C21 left plate is reset to vcm, the common mode that OTA1's feedback gives V1, through its own transmission gate. The same supply-ramp run then held sa and sb at 0.980 to 0.987 V from cycle 28 on at both slow corners. The Cff and Cd2 pairs keep their shorts, because their sources (the input and the DAC levels) return them to 0.8 V every phase 2.

## Remaining

During start-up V1's common mode overshoots to 1.33 V at the end of the supply ramp (ss_cold) and returns through OTA1's switched-capacitor feedback in about eight cycles. C21 carries half of that excess into sa and sb, which peak at 1.11 to 1.13 V at cycles 14 to 16 and are back within 1.03 V by cycle 22 to 24. The row that reads the OTA2 input common mode from cycle 16 on therefore still misses at both slow corners.

The overshoot of V1 was later traced to OTA1's tail gate, and its fix is described in ktm_integrator1-startup-common-mode.md.
