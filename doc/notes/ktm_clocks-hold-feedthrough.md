# ktm_clocks: hold node pushed past the rails by its own pull-down

## Failure

A transient check of every terminal pair of the reworked cell at ss_cold found the node hold of each boosted driver at about -0.5 V after the clock fell and about 0.3 V above vdd after it rose. The hold pull-up saw 2.1 V from drain to source and the bottom-plate pull-down 1.9 V from gate to source.

## Cause

The slow fall of hold came from a 0.42/2 um NMOS. Its channel carries about 11 fC at full gate drive, and half of it is dumped onto hold when the clock edge turns the device on or off. Hold itself had only the gate of the bottom-plate pull-down and two drains, about 10 fF, and the smaller pull-downs of the reworked drivers made it lighter still.

## Fix

The pull-down is now 0.42/0.5 um, and a 30 fF cap_mim_m3_1 from hold to vss sets the delay of about 1 ns. The channel charge fell by a factor of four and is shared with three times the capacitance, so the check at ss_cold no longer lists hold among the pairs above VDD.
