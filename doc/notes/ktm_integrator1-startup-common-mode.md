# ktm_integrator1: output common mode at start-up

## 1. Symptom

In the startup bench the highest common mode of OTA2's inputs (sa, sb) from cycle 16 on read 1142 mV (tt), 1161 mV (ss_cold), 1132 mV (ss_hot) and 1138 mV (ff_hot) against the 1030 mV bar. The nodes settled to 0.99 to 1.00 V by cycle 28, so the miss was a start-up transient. The row is judged on the extracted layout of ktm_integrator1.

## 2. Cause

A copy of the startup deck at ss_cold that saved the nodes of OTA1 showed where the excess starts. The table gives them 20 ns into each cycle, in phase 1.

| Cycle | vdd (V) | vbn (V) | ctl (V) | V1 common mode (V) | sa, sb common mode (V) |
|---|---|---|---|---|---|
| 8 | 1.045 | 0.070 | 0.087 | 0.159 | 0.203 |
| 9 | 1.171 | 0.261 | 0.120 | 0.201 | 0.692 |
| 10 | 1.298 | 0.729 | 0.341 | 0.523 | 0.749 |
| 11 | 1.425 | 0.747 | 0.702 | 1.369 | 0.829 |
| 12 | 1.551 | 0.749 | 0.745 | 1.400 | 0.945 |
| 14 | 1.620 | 0.748 | 0.750 | 1.237 | 1.133 |
| 16 | 1.620 | 0.748 | 0.752 | 1.126 | 1.154 |
| 20 | 1.620 | 0.748 | 0.755 | 1.030 | 1.124 |

The bias mirrors of OTA1 stay off until the supply passes about 1.2 V at ss_cold, and then vbn rises to its final level within one cycle. The tail gate (ctl) has no DC path and reaches vbn only through the 75 fF refresh capacitors, so it was still at 0.34 V when the PMOS loads turned on. The loads drove V1 to the supply, and Cc pulled ctl up only 0.40 times as far as V1 rose, because the 125/1 um tail gate outweighed the two 150 fF Cc. By the time ctl reached its operating point, Cc held 0.65 V instead of vcm less vbn (0.23 V).

The refresh removes that charge by at most a third each cycle. It was slower still at first, because the NMOS refresh switch on V1 (XR1P, XR1N, gate at refn + VDD) passes no more than about 1.13 V at ss_cold. In phase 1 the refresh node crop stopped there while V1 was at 1.3 V. C21 carries V1's common mode into sa and sb every phase 2, and their common mode relaxes by only about a third of its error each cycle, so it peaked at 1.16 V near cycle 16.

The same sequence was seen at ff_hot, where the bias starts at about 0.9 V of supply (cycle 5 to 6).

## 3. Fix

The tail gate is made small against Cc, so that Cc moves ctl most of the way with V1 and stores little when the loads turn on ahead of the tail. The devices changed are listed below.

| Device | Before | After | Reason |
|---|---|---|---|
| XMT (tail) | 125/1 um | 67.2/0.5 um, 32 fingers of 2.1 um | gate area from 125 to 34 um² |
| XMB4 (vbn diode) | 5/1 um | 2.4/0.5 um | same length as the tail |
| XMB6 (vbpc sink) | 5/1 um | 2.4/0.5 um | mirrors vbn, keeps 10 uA |

The tail is 28 times the reference, which is the current of the two loads (2 x 12.5 x 11.25 uA). A 25:1 tail at L 0.5 um needed ctl 6 to 9 mV above vbn, which raised the settled common mode of sa and sb by 8 to 12 mV and left 3 mV of margin at ss_hot.

The layout script changes only in its device table. `make extracted` matches the schematic in netgen, and `signoff run signoff/ktm_integrator1.toml --only drc,lvs` passes both checks with an area of 35,832 um².

## 4. Results

The startup figures below were printed by `signoff sim signoff/modulator.toml startup`, one corner a run, with ktm_integrator1 extracted. The figures before the fix are those recorded in the README, which the same command reproduced at ss_cold (1160.7 mV) and ff_hot (1138.0 mV).

| Figure | tt | ss_cold | ss_hot | ff_hot | Bar |
|---|---|---|---|---|---|
| input_cm2_max_mv, before | 1142 | 1161 | 1132 | 1138 | at most 1030 |
| input_cm2_max_mv, after | 1011.6 | 1010.0 | 1017.2 | 1052.1 | at most 1030 |
| input_cm2_min_mv, after | 1000.9 | 995.6 | 1000.4 | 1006.3 | at least 930 |
| cycles, before | 22 | 22 | 19 | 24 | at most 64 |
| cycles, after | 19 | 18 | 19 | 21 | at most 64 |
| invalid_codes, after | 0 | 0 | 0 | 0 | 0 |

The OTA1 rows were run again on the extracted layout at tt and ss_hot. The figures before the fix are from the README.

| Figure | tt before | tt after | ss_hot before | ss_hot after | Bar |
|---|---|---|---|---|---|
| settle.settle_ns | 22.64 | 22.53 | 29.13 | 29.15 | at most 30 |
| loop1.pm_deg | 75.0 | 75.0 | 74.5 | 74.4 | at least 60 |
| loop1.cm_pm_deg | 80.0 | 72.0 | 80.6 | 74.3 | at least 45 |

The common-mode margin falls by 6 to 8 degrees, because Cc now moves the tail gate further for the same change of V1.

## 5. Remaining

The row still misses at ff_hot. There the bias starts at cycle 5 to 6, while refp and vcm are at about half their final values. The NMOS cascode gate (refp + 0.15 V) and the input common mode that Cs sets from vcm then leave the tail in triode (50 to 90 mV across it in a diagnostic run), so the common-mode feedback cannot pull V1 down until the references settle at cycle 13. V1's common mode stays at 1.01 to 1.06 V against a vcm of 0.55 to 0.90 V through cycles 7 to 12, and sa and sb reach 1.057 V at cycle 15 and fall below 1030 mV at cycle 18. Doubling the refresh capacitors (Cr to 150 fF) did not help in a diagnostic run (1.058 V at cycle 16), because the refresh is not what limits the recovery at this corner.

## 6. With the other changes of the release

The same bench was run again on the tree that also holds the quantizer's preamplifier and its bias leg, the second integrator's redrawn ratio capacitors and clamp keepers, and the phase-1 release of the clamp enable. It then met the row at every corner, as listed below. Which of those changes moved the ff_hot figure from 1052.1 mV was not separated.

| Figure | tt | ss_cold | ss_hot | ff_hot | Bar |
|---|---|---|---|---|---|
| input_cm2_max_mv | 1012.3 | 1017.8 | 1015.4 | 1014.8 | at most 1030 |
| input_cm2_min_mv | 1000.9 | 1001.0 | 1000.1 | 996.8 | at least 930 |
| cycles | 19 | 18 | 19 | 19 | at most 64 |
| invalid_codes | 0 | 0 | 0 | 0 | 0 |
