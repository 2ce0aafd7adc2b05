# ktm_modulator: SNDR below 70 dB at both slow corners

## Failure

The whole-circuit sine run read 64.6 dB at ss_hot and 65.9 dB at ss_cold, against 70 dB, while tt read 73.0 dB and ff_hot 75.0 dB.

## Cause

Not found yet. Both misses are at the ss corner at 1.62 V, one cold and one hot, so temperature alone does not explain them, and neither do the block rows: settling, both phase margins, the quantizer thresholds and the branch signs all pass at both corners.

## Fix

None yet. The next step is to compare V1, V2 and the decisions of the ss_cold run with those of the tt run cycle by cycle, then to rerun the sine at ss_cold with OTA2's bias current raised, to find the block that costs the 6 dB. The row stands open in the pending list.
