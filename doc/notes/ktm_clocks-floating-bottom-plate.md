# ktm_clocks: bottom plate of the boost capacitor pulled below ground

## Failure

With the bottom-plate pull-down driven by the phase complement (which falls one stage before the clock rises), a transient check of every terminal pair at ss_cold showed the bottom plate x of each boosted driver at -0.57 to -0.69 V for about 0.3 ns after the clock edge. The node pass followed it, so the top-switch pull-up and the start device saw 2.2 to 2.4 V, well above VDD.

## Cause

Between the release of the pull-down and the turn-on of the bottom-plate switch (whose gate is the boosted output), x floats. The top plate then charges a 120 to 330 fF gate load through the top switch, and with x floating the whole capacitor moves down until the drain junction on x clamps it.

## Attempts

| Change | Result at ss_cold |
|---|---|
| pull-down complement taken one stage after the clock (p1db for b1v) | dip -0.57 V, the gate had risen only to 0.35 V at release |
| wider bottom-plate switch (4 W) | no change in the dip, vcm current up 14% |
| start device from the node to x on the clock (2 W) | no dip, but the top switch saw 2.1 V source to drain, level down to 1.40 V, rise 2.16 ns |
| same start device at 0.5 um | dip back to -0.59 V |

## Fix

The pull-down of x has its own gate signal, hold, made in each driver by an inverter of the clock with a slow pull-down (0.42/2 um) and a fast pull-up (2/0.15 um). x stays grounded for about 1 ns after the clock rises, so the gate first rises to about VDD from the capacitor alone, and only then is x released to the node. It is grounded again as soon as the clock falls. The dip fell to -0.12 V at ss_cold and -0.19 V at ff_hot. The same ordering also takes the VDD part of the gate charge from the capacitor rather than the node, and lowered the vcm current from 40 to 33 uA at tt and from 40 to 24 uA at ss_cold. A pull-down of 0.42/3 um held x too long at the hot corners, where the bottom-plate switch and the pull-down both conduct, and raised the vcm current to 54 uA at ss_hot and 64 uA at ff_hot.

## Rework about refn

With the reworked gate loads, the bottom plate of the b2v driver dipped to -0.23 V at ff_hot, and the start device and the pass pull-up saw up to 2.21 V. The dip is the gate charge of the first 0.3 ns flowing through the bottom-plate pull-down, so that pull-down is now twice as wide as the gate discharge. The dip fell to -0.13 V at ff_hot (2.12 V on the start device), at the cost of about 4 uA more from refn at ff_hot, because the wider pull-down also conducts against the bottom-plate switch until hold falls. The remaining excess is listed in the design note.

