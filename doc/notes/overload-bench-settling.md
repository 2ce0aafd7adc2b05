# Overload bench: recovery read as a swing of V1

## Failure

At ss_cold the overload bench found no recovery at all within 96 cycles after the input left full scale, although the bitstream read +0.3 V within a few cycles.

## Cause

The settling test held V1 within +/-0.35 V. At ss_cold the loop settles into an idle pattern at +0.3 V in which V1 reaches 0.37 V, inside the range of OTA1 but outside that bound.

## Fix

V1 is now held within +/-0.45 V, inside the linear range of OTA1, and V2 within +/-0.35 V, just outside its limit. With this test the recovery reads 28 cycles at ss_cold, set by the common mode of OTA2, which rises about 100 mV while the input is held at full scale and returns with its slow refresh. That misses the 8-cycle row and is listed as open.
