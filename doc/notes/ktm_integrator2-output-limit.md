# ktm_integrator2: output limit against integrator leakage

## 1. Design

The differential output is limited by two NMOS clamps, one for each sign. The clamp for positive V2 runs from vdd into v2n, and its gate is tied to v2p through a 100 fF capacitor. Two refresh capacitors (36 fF from refn and 14 fF from refp) are charged against a replica gate in phase 2 and joined to the tie capacitor in phase 1, so the tie capacitor holds the same shift in both phases and at every corner. The clamp gate then sits (v2p - v2n) - 0.17 V above the replica level. The replica is a diode of one clamp finger (W 1 um, L 0.3 um) fed with 5 uA and returned to refn, and each clamp is eight fingers wide. The 0.17 V shift, rather than 0.3 V, covers the body effect of the clamp and the OTA2 slew current that the clamp must carry.

## 2. Failures met

The versions below were simulated with the branches testbench. The limit is the largest |v2p - v2n| during eight overdriven cycles, and the gains are the one-cycle branch gains.

| Version | Limit (mV) | Branch gains | Cause of the failure |
|---|---|---|---|
| Clamp gate driven only in phase 2, drain on the other output | 611 at tt | 0.99 to 1.00 at tt | OTA2 winds up while clamped, and in phase 1 the clamp was off, so the output ran to its rails |
| Tie capacitor in both phases, drain on the other output, L 0.15 um | 283 to 289 | 0.87 to 0.94 at 125 C | at small V2 the clamp sits in its linear region with Vds near 0 and loads the output with about 26 uS, so OTA2 keeps a gain near 30 |
| Drain on vdd, L 0.15 um, 90 uA tail | 362 to 378 (refresh 26/24 fF) | 0.97 to 1.01 | only half of the clamp current opposes the differential drive, because it enters the common mode |
| Drain on vdd, L 0.15 um, 60 uA tail, refresh 31/19 fF | 260 to 319 | 0.62 to 0.85 at ff_hot | drain-induced barrier lowering at 1.98 V makes the short clamp conduct more than its replica |
| Drain on vdd, L 0.5 um | 380 at ss_hot | 0.91 to 0.98 | the long clamp does not reach the slew current within the limit |
| Drain on vdd, L 0.3 um, refresh 33/17 fF | 343 to 348 at 125 C | 0.89 to 0.96 | limit too high |
| Drain on vdd, L 0.3 um, refresh 36/14 fF | 293 to 315 | 0.80 to 1.00 | kept |

## 3. Remaining shortfall

A subthreshold clamp that must absorb the OTA2 slew current at 0.3 V conducts a share of it at small V2 that grows as exp(-d/(n kT/q)) flattens with temperature. The clamp then loads the output, and OTA2 keeps a low effective gain in operation although its AC loop gain with the clamp off is 52 to 58 dB. At 125 C this lowers the one-cycle branch gains to 0.80 to 0.94, and Cff, whose one-cycle step is the smallest, shows the largest loss. The branch signs are right at every corner and the limit stays below 320 mV. A clamp that meets both the limit and unity branch gains at 125 C needs gain ahead of the clamp gate or a lower slew current, and neither was tried.
