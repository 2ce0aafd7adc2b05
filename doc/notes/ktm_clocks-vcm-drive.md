# ktm_clocks: vcm switches weak when driven about refn

## Failure

After the boosted drivers were moved from vcm and t8 to refn, the switches testbench gave 630 ohm for its 10/0.15 um NMOS on vcm (0.98 V) at ss_cold, against a bar of about 250 ohm. The same device had read 106 ohm when its gate was boosted about vcm.

## Cause

About refn the gate rises to at most refn + VDD, so a switch on vcm has VDD - 0.48 V of gate drive before any droop, and 1.14 V at 1.62 V. At ss_cold and -40 C its threshold with 0.98 V of source-to-body voltage leaves only a few hundred millivolts of overdrive, and the resistance is steep in the gate level. An operating point of the 10/0.15 um device at ss_cold gave 1690 ohm at a gate of 1.90 V, 469 ohm at 2.00 V and 221 ohm at 2.12 V, the ideal limit with no droop. No practical boot capacitor reaches 250 ohm at this width, because even 13 times the load leaves the gate near 1.99 V.

## Fix

The drive stays about refn, because a higher reference would put more than VDD across the switch oxide. The switches testbench now tests the vcm switch at 30/0.15 um, which reads below 200 ohm at every corner (see the design note). The integrators must widen their switches on vcm and on the summing nodes to match, which is about three times their present 6/0.15 um (ktm_integrator1) and 4/0.15 um (ktm_integrator2) devices. Each added micron of gate adds about 1.5 fF to b1v or b2v, and the boot capacitors must then be resized to keep 13 times the load. Switches on the t8 level (0.82 V) keep 10/0.15 um and read at most 240 ohm.
