# ktm_clocks: phases, delays and boosted gate drivers

## 1. Design

Each bench phase passes through four inverters. The second gives the buffered phase (p1, p2), and the fourth gives the delayed phase (p1d, p2d). The third is a weak 0.5/1 um inverter into a 30 fF cap_mim_m3_1 and sets the delay of 0.3 to 0.8 ns. Its output (p1db, p2db) and the first inverter's output (p1b, p2b) are the complements used by the drivers. Because the delayed copies add delay to both edges of a phase that is already separated from the other by 2 ns, p1d falls before p2 rises and p2d falls before p1 rises at every corner.

The DAC selects are decoded from the latched thermometer code, which changes only while p2d is low. NAND gates of p2d with qhi, with the complement of qlo, and with qlo and the complement of qhi give the complements of the three selects. An inverter after each gives dac_nn (level +1), dac_pn (level -1) and the internal zero select. The NAND outputs serve as the driver complements.

Each boosted driver is the gate circuit of ktm_bootstrap with its input tied to a reference. While its clock is low, its capacitor is charged to VDD between vdd and ground. While the clock is high, the top plate drives the output and the bottom plate is joined to the reference, so the output sits at the reference plus VDD less the charge shared with the load. The bottom-plate pull-down is released about 1 ns after the clock rises (node hold, a 0.42/0.5 um pull-down into 30 fF), so the output first rises to about VDD from the capacitor and only then climbs by the reference. The output is discharged through an NMOS cascode.

Every driver on a fixed node takes refn (0.5 V) as its reference, and only the two refp DAC drivers take refp. The gate charge is therefore drawn from the buffered references and never from the divider taps. A switch near 0.98 V sees a gate drive of about VDD - 0.48 V, and a switch near 0.8 V about VDD - 0.3 V, so neither exceeds VDD across its oxide. Because b1dv and b1dt shared a clock and now also share a reference, they are one driver, b1d, which serves both the C21 short and the Cff and Cd2 shorts of ktm_integrator2.

The drivers about refn (ktm_clocks_boost) hold 11 transistors. The gate-driven pass keeper is left out, because the start device, with its gate at VDD, passes the 0.5 V bottom plate by itself. The drivers about refp (ktm_clocks_boost_refp) keep it and hold 12. The cell holds 119 transistors (40 in the logic, 55 in the five drivers about refn and 24 in the two about refp), seven boot capacitors, seven hold capacitors and two delay capacitors.

## 2. Ports

The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| phi1, phi2 | in | bench phases, non-overlapping |
| qhi, qlo | in | latched thermometer code |
| refn, refp | in | buffered references, the driver nodes |
| p1, p2 | out | buffered phases |
| p1d, p2d | out | delayed phases |
| b1v, b2v | out | phase 1 and phase 2 about refn |
| b1d, b2dv | out | delayed phase 1 and phase 2 about refn |
| dac_pr, dac_nr | out | +1 and -1 selects in phase 2 about refp |
| dac_pn, dac_nn | out | -1 and +1 selects in phase 2, plain |
| dac_z | out | 0 select in phase 2 about refn |
| vdd, vss | supply | |

## 3. Drivers

The drivers are listed below with their reference, clock and the load that sets their capacitor. The load is the gate and wire estimates of ktm_integrator1, ktm_integrator2 and ktm_modulator, plus the driver's own drains and its 10 fF output wire. The level loses (reference + VDD) Cl / (Cb + Cl), so each capacitor is about 13 times its load.

| Output | Reference | Clock | Complement | Load (fF) | Cb (pF) |
|---|---|---|---|---|---|
| b1v | refn | p1 | p1b | 130 | 1.70 |
| b2v | refn | p2 | p2b | 130 | 1.70 |
| b1d | refn | p1d | p1db | 75 | 0.98 |
| b2dv | refn | p2d | p2db | 56 | 0.73 |
| dac_z | refn | p2d and 0 | NAND output | 65 | 0.85 |
| dac_pr | refp | p2d and +1 | NAND output | 65 | 0.85 |
| dac_nr | refp | p2d and -1 | NAND output | 65 | 0.85 |

The external part of each load is 110 fF on b1v and b2v (44 fF from ktm_integrator1, 35 fF from ktm_integrator2, 30 fF of wire), 55 fF on b1d, 36 fF on b2dv and 45 fF on each DAC select. The plain outputs p1 (40 fF), p1d (100 fF), p2d (30 fF), dac_pn and dac_nn (45 fF each) are driven by inverters of 3/6 to 4/8 um.

## 4. Performance

The clocks testbench drives phi1 and phi2 through 100 ohm with 0.2 ns edges, steps the code through +1, 0, -1 and +1 in four cycles (each change 1.5 ns after phi1 rises, through 1 kohm), supplies refn and refp through 5 ohm with 10 pF on the macro side, and loads every output with the external load above. The boosted levels are read 30 ns into the phase and given above their reference. The rise is the time from the 50% point of the driving clock to 90% of the settled level. The gap is the smallest time between any phase-1 output falling through 10% of VDD and any phase-2 output rising through it, or the reverse, over three cycles. Currents are averages over three whole cycles, one at each level. The figures below were printed by `signoff sim`.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| boost_b1v_v | 1.640 | 1.486 | 1.487 | 1.789 |
| boost_b2v_v | 1.637 | 1.484 | 1.485 | 1.786 |
| boost_b1d_v | 1.649 | 1.494 | 1.494 | 1.800 |
| boost_b2dv_v | 1.645 | 1.491 | 1.491 | 1.794 |
| boost_dac_pr_v | 1.603 | 1.452 | 1.454 | 1.748 |
| boost_dac_nr_v | 1.603 | 1.452 | 1.454 | 1.748 |
| boost_dac_z_v | 1.643 | 1.489 | 1.490 | 1.794 |
| boost_rise_ns (worst) | 0.79 | 1.07 | 1.37 | 0.70 |
| delay_p1d_rise_ns | 0.46 | 0.73 | 0.73 | 0.34 |
| delay_p1d_fall_ns | 0.48 | 0.82 | 0.69 | 0.35 |
| delay_p2d_rise_ns | 0.39 | 0.61 | 0.62 | 0.29 |
| delay_p2d_fall_ns | 0.41 | 0.73 | 0.59 | 0.30 |
| gap_min_ns | 1.23 | 0.79 | 0.87 | 1.39 |
| ivdd_ua | 33.3 | 30.5 | 31.6 | 47.8 |
| irefn_ua | 13.8 | 9.4 | 17.6 | 17.2 |
| irefp_ua | 2.3 | 1.5 | 2.9 | 2.9 |

The lowest level is 0.90 VDD at ss_cold and 0.88 VDD at ff_hot, both on the refp drivers. The drivers about refn stay at 0.90 VDD or above.

The top plates open before the bottom plates. In a transient run of the clocks testbench at ss_cold, b1v falls through 1.3 V (vcm plus about a threshold) 0.81 ns before b1d does and 0.74 ns before p1d falls through half of VDD. These times were read from a scratch copy of the testbench and are not printed by it.

## 5. Reference currents

Every driver takes part of its load charge from its reference once a cycle, and the bottom-plate pull-down also conducts against the bottom-plate switch until hold falls. The divider taps (vcm, t8) carry no driver current. The refn draw of 9 to 18 uA leaves less than 0.1 mV across the 5 ohm source, and it flows against the 20 uA that the reference divider returns into refn. The refp drivers work only at levels +1 and -1, so their charge in an active cycle is 1.5 times the average.

## 6. Switch resistance

The switches testbench loads these outputs as the clocks testbench does and places an NMOS on each node with its own drive, with 1 pF on the far side. A 50 uA step for 15 ns inside the closed phase gives the resistance as the change of the drop divided by the current. The vcm switch is 30/0.15 um and the others are 10/0.15 um. Driven about refn, a 10/0.15 um switch on vcm reads above 600 ohm at ss_cold, so the integrators' switches on vcm and on the summing nodes must be about three times their present width (see the vcm drive note). The figures below were printed by `signoff sim`.

| Figure (ohm) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ron_boot_ohm (ktm_bootstrap, worst) | 91.9 | 99.1 | 150.7 | 105.7 |
| ron_vcm_ohm (b1v, 30 um) | 63.8 | 199.2 | 158.6 | 53.2 |
| ron_refp_ohm (dac_pr) | 95.4 | 104.3 | 158.1 | 108.6 |
| ron_t8_ohm (dac_z) | 124.7 | 179.9 | 239.7 | 126.6 |
| ron_refn_ohm (dac_pn, plain) | 124.1 | 194.5 | 250.7 | 123.2 |

## 7. Device voltages

A transient check of every terminal pair of the cell in the clocks testbench was run at ss_cold and ff_hot (gate to body excluded). The cascodes of the drivers about refn, the hold nodes and the delay nodes stay within 1.02 VDD. The pairs listed below still exceed VDD, and each is unmet against the rule that no device sees more than VDD between two terminals.

| Pair | ss_cold (V) | ff_hot (V) | Duration |
|---|---|---|---|
| discharge cascode of dac_pr and dac_nr, drain to source | 2.09 | 2.08 | about 0.2 ns at each fall |
| NAND stack node below ground from a p2d edge while the gate's code input is low, upper NMOS drain to source | 1.79 | 2.17 | up to one phase |
| discharge midpoint above vdd at turn-on, pull-down drain to source | 1.76 | 2.09 | about 0.1 ns |
| bottom plate below ground at turn-on, pass pull-up and start device | below 1.66 | 2.12 | about 0.3 ns |
| zero select above vdd, its hold pull-down gate to source | 1.73 | 2.03 | below 0.1 ns |

The output of each driver (and the well of its top-plate PMOS) sits up to the reference plus VDD against the substrate, through the drain junction of the cascode and the well junction, up to 2.85 V on the refp drivers at ff_hot. These are reverse-biased junctions, not gate oxide, and are listed to be judged as in ktm_bootstrap.
