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

The switch gates are driven by the boosted phases of ktm_clocks. The high level of b1v, b2v, b1d (wired to both b1dv and b1dt) and b2dv is refn + VDD, and so is dac_z, while dac_pr and dac_nr reach refp + VDD. A switch on a node near 0.98 V therefore sees a gate drive of VDD - 0.48 V. The cell holds 61 transistors.

## 2. Results

The figures below come from the loop2 and branches testbenches at each corner. The loop gain is taken with the switches held in each phase, and the worse phase is given. The clamp gates are held at the tie voltage of the transient run, so the loop gain includes the clamp load at V2 = 0.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| pm_deg | 74.8 | 73.4 | 78.7 | 78.2 |
| cm_pm_deg | 92.1 | 94.0 | 91.3 | 91.1 |
| gain_db | 45.8 | 55.2 | 32.4 | 29.6 |
| ugf_mhz (phase 2) | 84.3 | 96.4 | 59.0 | 70.0 |
| ota_ua | 166.0 | 153.6 | 170.3 | 175.8 |
| vin_cm_mv | 987 | 979 | 972 | 972 |
| tie_mv | 522 | 579 | 477 | 449 |
| gain_c21 | 0.993 | 1.004 | 0.966 | 0.953 |
| gain_cff | 0.986 | 1.008 | 0.938 | 0.913 |
| gain_cd2 | 0.996 | 1.011 | 0.987 | 0.963 |
| sign_errors | 0 | 0 | 0 | 0 |
| v2_limit_mv | 315 | 316 | 306 | 313 |

ota_ua includes the bias branches of the cell and the clamp replica. The branch gains at ss_hot and ff_hot miss the 0.97 target, as the output-limit note explains.

## 3. Loads presented

The capacitance that the cell puts on each clock net was found at tt from the AC current into the net at 1 MHz, with the net low and high and every other clock low. The values include the clock wire estimates inside the cell (15 fF on b1v and b2v, 10 fF each on b1dv, b1dt and b2dv). b1d is the sum of the b1dv and b1dt ports, which the macro joins. The dac_* nets carry no wire estimate in this cell.

| Net | Low (fF) | High (fF) |
|---|---|---|
| b1v | 26.2 | 34.4 |
| b2v | 26.2 | 34.4 |
| b1d | 25.2 | 29.0 |
| b2dv | 13.5 | 15.9 |
| dac_pr, dac_nr | 1.7 | 3.0 |
| dac_z | 1.7 | 3.0 |
| dac_pn, dac_nn | 1.7 | 3.0 |

The ktm_quantizer load on p1, found in the same run, is 22.3 fF low and 24.9 fF high, including its 10 fF wire estimate. Each of v1p and v1n sees C21 (400 fF by design) through its switch in phase 2. Each of cffp and cffn is a Cff left plate and sees Cff into the summing node in phase 2.

## 4. Supply stress

The switches on refn and vbn are driven by b2v, whose gate sits up to VDD + 0.5 V above the channel while the channel is inverted. The clamp gates sit at 1.46 to 1.55 V with V2 near 0 and rise to 1.61 V (ss_hot) to 1.70 V (ss_cold) in overload in the branches testbench. They reach only the clamp gates and PMOS switches with their wells at vdd. A PMOS switch is off with its gate at vdd (ph1b or ph2b) and on with its gate at 0 V over an inverted channel, so none of them sees more than VDD. At ss_cold the clamp gate exceeds vdd by up to 0.08 V in overload, which forward-biases the PMOS junction to its well by that amount.
