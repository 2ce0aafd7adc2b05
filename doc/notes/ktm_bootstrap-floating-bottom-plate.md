# ktm_bootstrap: bottom plate pulled below ground at turn-on

## Failure

In the first cut the sides started on clk and the bottom-plate pull-down was released by clkb one stage later, with no path to the input until the boosted gate opened the bottom-plate switch. A transient check of every terminal pair at ff_hot found the bottom plate x at about -0.3 V at turn-on, and 2.3 V across the pull-up of the top-switch gate (node pass to vdd).

## Cause

The same as in the boosted drivers of ktm_clocks. While x floats, the top plate charging the switch gate drags the capacitor down.

## Fix

A start device from the input to x (2/0.15 um, gate on the delayed clock) holds x from the moment the gate starts to rise, and the sides now start on clkd, one stage after clkb falls, so the pull-down is off before the start device conducts. The gate load here is only about 20 fF, so the top switch stays within VDD while x rises. With these changes no terminal pair exceeded VDD by more than 5% at ss_cold, apart from the cascode transient of the gate discharge described in the design note.
