# ktm_clocks: phases, delays and boosted gate drivers

## 1. Design

Each bench phase passes through four inverters. The second gives the buffered phase (p1, p2), and the fourth gives the delayed phase (p1d, p2d). The third runs at L 0.35 um and sets the delay of 0.3 to 0.7 ns. Its output (p1db, p2db) and the first inverter's output (p1b, p2b) are the complements used by the drivers. Because the delayed copies add delay to both edges of a phase that is already separated from the other by 2 ns, p1d falls before p2 rises and p2d falls before p1 rises at every corner.

The DAC selects are decoded from the latched thermometer code, which changes only while p2d is low. NAND gates of p2d with qhi, with the complement of qlo, and with qlo and the complement of qhi give the complements of the three selects. An inverter after each gives dac_nn (level +1), dac_pn (level -1) and the internal zero select. The NAND outputs serve as the driver complements.

Each boosted driver (ktm_clocks_boost) is the gate circuit of ktm_bootstrap with its input tied to a fixed node. While its clock is low, its capacitor is charged to VDD between vdd and ground. While the clock is high, the top plate drives the output and the bottom plate is joined to the node, so the output sits at the node plus VDD less the charge shared with the load. The bottom-plate pull-down is released about 1 ns after the clock rises, through a local inverter with a slow pull-down (hold), so the output first rises to about VDD from the capacitor and only then climbs by the node voltage. The output is discharged through an NMOS cascode.

The cell holds 136 transistors (40 in the logic, 12 in each of the eight drivers) and eight capacitors.

## 2. Drivers

The drivers are listed below with their node, clock and the load they were sized for. The loads are the gate estimates plus the wire estimates of the cell, all returned to ground. Because the load charge is Cl times the full high level, the droop is Cl (node + VDD) / Cb, and each capacitor is about 13 times its load.

| Output | Node | Clock | Complement | Load (fF) | Cb (pF) |
|---|---|---|---|---|---|
| b1v | vcm | p1 | p1b | 330 | 4.4 |
| b2v | vcm | p2 | p2b | 330 | 4.4 |
| b1dv | vcm | p1d | p1db | 120 | 1.7 |
| b2dv | vcm | p2d | p2db | 120 | 1.7 |
| b1dt | t8 | p1d | p1db | 120 | 1.7 |
| dac_pr | refp | p2d and +1 | NAND output | 170 | 2.5 |
| dac_nr | refp | p2d and -1 | NAND output | 170 | 2.5 |
| dac_z | t8 | p2d and 0 | NAND output | 170 | 2.2 |

The plain outputs p1 (50 fF), p1d, p2d, dac_pn and dac_nn (100 fF each) are driven by inverters of 3/6 to 4/8 um.

## 3. Performance

The clocks testbench drives phi1 and phi2 through 100 ohm with 0.2 ns edges, steps the code through +1, 0, -1 and +1 in four cycles (each change 1.5 ns after phi1 rises, through 1 kohm), supplies vcm, t8 and refp through 5 ohm, and loads every output with the capacitance above. The boosted levels are read 30 ns into the phase. The rise is the time from the 50% point of the driving clock to 90% of the settled level. The gap is the smallest time between any phase-1 output falling through 10% of VDD and any phase-2 output rising through it, or the reverse, over three cycles. Currents are averages over three whole cycles. The figures below were printed by `signoff sim`.

| Figure | tt | ss_cold | ss_hot | ff_hot | Bar |
|---|---|---|---|---|---|
| boost_b1v_v | 1.598 | 1.444 | 1.445 | 1.741 | at least 0.85 VDD |
| boost_b2v_v | 1.598 | 1.444 | 1.445 | 1.741 | at least 0.85 VDD |
| boost_b1dv_v | 1.612 | 1.460 | 1.462 | 1.760 | at least 0.85 VDD |
| boost_b2dv_v | 1.613 | 1.460 | 1.462 | 1.761 | at least 0.85 VDD |
| boost_b1dt_v | 1.624 | 1.470 | 1.472 | 1.773 | at least 0.85 VDD |
| boost_dac_pr_v | 1.606 | 1.454 | 1.456 | 1.752 | at least 0.85 VDD |
| boost_dac_nr_v | 1.606 | 1.454 | 1.456 | 1.752 | at least 0.85 VDD |
| boost_dac_z_v | 1.601 | 1.451 | 1.453 | 1.745 | at least 0.85 VDD |
| boost_rise_ns (worst) | 1.16 | 1.77 | 1.77 | 0.99 | about 2 |
| delay_p1d_rise_ns | 0.33 | 0.44 | 0.46 | 0.29 | about 0.5 |
| delay_p1d_fall_ns | 0.45 | 0.69 | 0.60 | 0.35 | about 0.5 |
| delay_p2d_rise_ns | 0.30 | 0.42 | 0.42 | 0.26 | about 0.5 |
| delay_p2d_fall_ns | 0.39 | 0.59 | 0.54 | 0.31 | about 0.5 |
| gap_min_ns | 1.09 | 0.73 | 0.71 | 1.20 | above 0 |
| ivdd_ua | 70.7 | 62.4 | 65.7 | 90.9 | |
| ivcm_ua | 32.5 | 23.8 | 37.2 | 43.9 | |
| it8_ua | 4.9 | 4.0 | 5.2 | 6.5 | |
| irefp_ua | 3.9 | 2.9 | 4.4 | 5.6 | |

The worst level is 0.89 VDD at ss_cold (b1v) and 0.88 VDD at ff_hot (b1v).

The top plates open before the bottom plates. In the switches testbench, b1v falls through 1.3 V (vcm plus about a threshold) 0.46 to 0.50 ns before the ktm_bootstrap gates on p1d fall through their input plus 0.4 V at tt, 0.77 to 0.80 ns before at ss_cold and 0.32 to 0.36 ns before at ff_hot. These times were measured once at each of the three corners with a scratch copy of that testbench and are not printed by it.

## 4. Charge taken from the fixed nodes

Every boosted driver takes its load charge from its node once a cycle, and the charge returns to ground when the output is discharged. The node currents above are averages over one cycle at each level, so each corresponds to the charge per cycle given below (current times 78.125 ns). The refp drivers work only at levels +1 and -1, so their charge in an active cycle is 1.5 times the average.

| Node | Drivers | Charge per cycle, tt (pC) | Worst corner (pC) |
|---|---|---|---|
| vcm | b1v, b2v, b1dv, b2dv | 2.54 | 3.43 (ff_hot) |
| t8 | b1dt, dac_z | 0.38 | 0.51 (ff_hot) |
| refp | dac_pr, dac_nr | 0.30 (0.46 when active) | 0.44 (ff_hot) |

These currents are a DC load on the divider taps. The 32 to 44 uA from vcm exceeds the 20 uA of the divider, so vcm cannot be taken from the tap alone with these loads. The draw scales with the gate load, and the gate loads that the integrators report are well below the estimates used here.

## 5. Switch resistance

The switches testbench loads these outputs as the clocks testbench does and places a 10/0.15 um NMOS on each node with its own drive, with 1 pF on the far side. A 50 uA step for 15 ns inside the closed phase gives the resistance as the change of the drop divided by the current. The figures below were printed by `signoff sim`. At ss_cold a transmission gate of 2 um devices on 0.8 to 0.9 V is 93 to 630 kohm, so every boosted family is three orders of magnitude lower.

| Figure (ohm) | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| ron_vcm_ohm (b1v) | 96.1 | 106.2 | 160.4 | 109.3 |
| ron_refp_ohm (dac_pr) | 96.8 | 107.1 | 161.5 | 109.6 |
| ron_t8_ohm (dac_z) | 94.6 | 102.8 | 155.9 | 108.3 |
| ron_refn_ohm (dac_pn, plain) | 124.1 | 194.5 | 250.7 | 123.2 |

## 6. Device voltages

A transient check of every terminal pair found two kinds of excursion above VDD. The bottom plate x dips to -0.12 V at ss_cold and -0.19 V at ff_hot at the rising edge, so the pull-up of node pass sees up to 2.17 V (ff_hot) for about 0.2 ns. The discharge cascode sees the node plus its threshold during the first few hundred picoseconds of each falling edge, up to 2.08 V for the refp drivers at ss_cold (VDD + 0.46 V). Both are unmet against the rule that no device sees more than VDD between two terminals. Pulling the bottom plate to ground before the gate discharge starts would bring the output down to about VDD before the cascode conducts, at the cost of about 0.3 ns later turn-off.
