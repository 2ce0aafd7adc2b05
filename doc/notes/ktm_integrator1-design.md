# ktm_integrator1: first integrator

## 1. Design

The first integrator samples the input on Cs (1 pF a side) in phase 1 and integrates onto Cf1 (2 pF a side) in phase 2, with straight leads, so V1 steps by a(U - V) with a = 1/2. Cs is drawn as four 250 fF cap_mim_m3_1 units per side and Cf1 as eight units of the same size. The Cs top plates go to vcm on b1v and to the summing nodes on b2v, through boosted NMOS switches. The bottom plates take the DAC level in phase 2 through NMOS switches on dac_pr, dac_nr (boosted about refp), dac_pn, dac_nn (plain) and dac_z (boosted about refn).

OTA1 is a fully differential telescopic cascode with an NMOS input pair of 60/1 um, L 1 um for flicker. The tail (67.2/0.5 um, 28 times the reference, which is the current of the loads) takes the common-mode feedback on its gate. It is drawn short so that its gate is small against the sensing capacitors, which keeps the start-up transient of the output common mode short (ktm_integrator1-startup-common-mode.md). The feedback is switched-capacitor: 150 fF from each output to the tail gate, and 75 fF a side that is charged to vcm minus the tail reference in phase 2 and shared with the fixed capacitors in phase 1, so the refreshed capacitors load the output only in phase 1. In the startup bench the output common mode settles 5 to 8 mV above vcm (ff_hot and ss_hot).

The cell is split into two private subcircuits, ktm_integrator1_network (capacitors and switches) and ktm_integrator1_ota (OTA and bias). The loop bench joins them through its injection sources.

## 2. Bias

Each of ib1 and ib2 sinks 10 uA from a PMOS diode in the cell. The bias nets are listed below.

| Net | Made by | Sets |
|---|---|---|
| ib1 | 12/1 PMOS diode on the ib1 sink | PMOS loads at 12.5 times, 115 uA a side |
| vbn | 10 uA from the ib2 diode into a 2.4/0.5 NMOS diode | tail reference (28 times) and the CMFB reference |
| vbpc | 1.3/1 PMOS diode fed by 10 uA from vbn | PMOS cascode gates, 0.2 to 0.3 V across the loads |
| vbnc | 10 uA from the ib1 diode through 15 kohm into refp | NMOS cascode gates at refp + 0.15 V |

Because vbnc is referred to refp and vcm is a tap of the same divider, the input pair keeps 0.22 to 0.27 V across it at every corner. Note that the 10 uA of vbnc flows into refp and must be absorbed by the reference source (0.05 mV across 5 ohm).

## 3. Performance

The figures below are those of the first cut, with the top-plate switch gates boosted over vcm and Cs units of 11.18 um. The gates are now boosted over refn and the units drawn at 11.03 um, and the datasheet holds the current figures. They were printed by `signoff sim` on the schematic with its wire estimates, one run per corner. Settling is the worst of four 300 mV differential steps of V1 (levels -1, +1, +1, -1 with the input held at 0 V), measured to 0.1% from the rising edge of phase 2. The OTA current includes the four 10 uA bias branches.

| Figure | tt | ss_cold | ss_hot | ff_hot | Bar |
|---|---|---|---|---|---|
| settle.settle_ns | 14.9 | 15.7 | 20.6 | 15.3 | at most 30 |
| settle.v1_step_mv | 299.8 | 299.9 | 299.7 | 299.7 | |
| loop1.pm_deg | 71.4 | 72.1 | 73.1 | 70.8 | at least 60 |
| loop1.cm_pm_deg | 79.3 | 78.7 | 78.8 | 80.4 | at least 45 |
| loop1.gain_db | 71.3 | 71.3 | 67.0 | 67.6 | 60 aimed |
| loop1.ugf_mhz (phase 2) | 90.5 | 92.9 | 70.5 | 85.6 | |
| loop1.ota_ua | 279.5 | 265.6 | 283.1 | 290.3 | at most 300 |
| noise.inband_uvrms | 31.9 | 27.9 | 33.2 | 37.5 | at most 40 (stretch) |

Phase 1 sets the phase margin at every corner (UGF 260 to 340 MHz, margin 70.8 to 73.1 degrees), because its feedback factor is near 1 and its load is light. Phase 2 has 90 to 95 degrees.

The noise figure adds three parts, which are listed below for ff_hot, the worst corner. The sampled parts are taken as white over half the clock rate, so 1/64 of each falls in band.

| Part | ff_hot (uVrms) |
|---|---|
| kT/C of Cs and the trim units, phase 1 | 13.2 |
| OTA and switch noise left on Cf1, phase 2, above 100 kHz | 24.6 |
| OTA noise left on Cf1 from 100 Hz to 100 kHz, mostly flicker | 25.0 |

## 4. Clock loads

The gate capacitance that each clock net sees from the cell was measured at tt with an AC source on the net, the other nodes at their operating levels. It includes the wire estimates in the cell (20 fF on b1v and b2v, 10 fF on each DAC net).

| Net | Gate low (fF) | Gate high (fF) |
|---|---|---|
| b1v | 34 | 44 |
| b2v | 34 | 44 |
| dac_pr, dac_nr | 17 | 22 |
| dac_pn, dac_nn | 17 | 22 |
| dac_z | 17 | 22 |

## 5. Limits of the benches

The loop and noise benches hold the switches static and set the DC point of the floating nodes with servos through 1 TH inductors. The loop gain is measured with Middlebrook's double injection at the OTA inputs and at the tail gate. The settle bench drives the cell through ktm_bootstrap, ktm_clocks and ktm_bias, with the real ktm_trim_dac and the second integrator with its quantizer as its load. The loop and noise benches use a boosted NMOS in place of ktm_bootstrap, since a static bootstrap has no operating point. Mismatch was not simulated, and the start-up of the common-mode feedback from an arbitrary state is left to the startup bench.
