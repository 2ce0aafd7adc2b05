# ktm_integrator2: PMOS sources out of saturation

## 1. Symptom

The first operating point of OTA2 gave 62 uA in each PMOS source instead of 80 uA, and the tail sat 0.12 V deep with a saturation voltage of 0.15 V at ss_cold.

## 2. Cause

The pfet_01v8 threshold is close to 1 V at typical (0.99 V for W 2 um, L 1 um), so the 10 uA reference diode of W 2 um and L 1 um needed 1.36 V of gate drive. The sources copied that overdrive and were left with 0.21 V across them. The input pair of W 24 um and L 0.5 um needed more gate drive than the 0.98 V common mode leaves above a saturated tail.

## 3. Fix

The PMOS reference and sources were widened and shortened (W 4 um and W 32 um at L 0.5 um), and the input pair was made W 30 um, L 0.3 um with a W 12 um, L 0.5 um tail. The sources now keep at least 50 mV above their saturation voltage at ss_cold.
