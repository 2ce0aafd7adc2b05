# ktm_integrator2: second integrator

## 1. Design

The cell holds the branch capacitors, the feedback capacitors and their switches (ktm_integrator2_network) and OTA2 with its bias, common-mode feedback and output clamps (ktm_integrator2_ota). OTA2 is a folded cascode with an NMOS input pair, a 60 uA tail and 60 uA PMOS sources, biased from the two 10 uA sinks on ib3 and ib4. The common-mode feedback has 60 fF sense capacitors and 30 fF refresh capacitors, refreshed against vcm and vbn in phase 2. All right plates of one side share one node, which goes to vcm in phase 1 and to the summing node in phase 2. The output clamps are described in the output-limit note.

The capacitors are listed below (cap_mim_m3_1, per side).

| Capacitor | Value | Left plate in phase 2 |
|---|---|---|
| C21 | 400 fF | v1n on the v2p side (crossed) |
| Cff | 200 fF | cffn on the v2p side (crossed) |
| Cd2 | 200 fF | DAC plate, refp at level +1 on the v2p side (straight) |
| Cf2 | 1.5 pF | summing node to output |

## 2. Results

The figures below come from the loop2 and branches testbenches at each corner. The loop gain is taken with the switches held in each phase, and the worse phase is given. The loop gain is measured with the clamps off, because the clamp gates float in a static operating point, so it does not include the clamp load described in the output-limit note.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pm_deg | 68.2 | 67.1 | 71.8 | 70.1 |
| cm_pm_deg | 92.6 | 94.8 | 92.1 | 91.4 |
| gain_db | 57.8 | 57.8 | 52.3 | 55.9 |
| ugf_mhz (phase 2) | 95.8 | 98.4 | 66.0 | 82.8 |
| ota_ua | 167.9 | 155.1 | 173.0 | 178.3 |
| vin_cm_mv | 996 | 986 | 978 | 982 |
| gain_c21 | 0.956 | 0.984 | 0.890 | 0.908 |
| gain_cff | 0.913 | 0.966 | 0.800 | 0.830 |
| gain_cd2 | 0.974 | 0.999 | 0.939 | 0.936 |
| sign_errors | 0 | 0 | 0 | 0 |
| v2_limit_mv | 293 | 296 | 314 | 315 |

The input pair transconductance at the operating point is 0.69 mS at tt, 0.80 mS at ss_cold and 0.55 mS at both hot corners. ota_ua includes the bias branches of the cell.

## 3. Loads presented

The capacitance that the cell puts on each clock net was found at tt from the AC current into the net, with the net low and high. The values include the clock wire estimates inside the cell (15 fF on b1v and b2v, 10 fF on b1dv, b2dv and b1dt). The dac_* nets carry no wire estimate in this cell.

| Net | Low (fF) | High (fF) |
|---|---|---|
| b1v | 26.1 | 34.2 |
| b2v | 26.2 | 34.8 |
| b1dv | 11.7 | 13.0 |
| b2dv | 13.5 | 16.0 |
| b1dt | 13.5 | 16.0 |
| dac_pr, dac_nr, dac_z | 1.7 | 3.0 |
| dac_pn, dac_nn | 1.7 | 3.0 |

Each of v1p and v1n sees C21 (400 fF by design) through its switch in phase 2 and 1.4 fF of switch junction in phase 1 (measured). Each of cffp and cffn is a Cff left plate and measured 202 fF in phase 1, which is Cff plus the junction of the phase 1 short. In phase 2 it sees Cff into the summing node.

## 4. Supply stress

The switches on refn and vbn are driven by b2v, whose high level is vcm + VDD, so their gates sit up to VDD + 0.48 V above the channel while the channel is inverted. By estimate, the clamp gates rise to about 1.7 V in overload while the clamp conducts, which was not checked in simulation.
