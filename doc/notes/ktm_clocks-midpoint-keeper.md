# ktm_clocks: discharge midpoint below ground without its keeper

## Failure

The first cut of the drivers about refn left out the 0.5 um PMOS that holds the discharge midpoint (mid) at vdd while the output is high, to save five transistors. The transient check of every terminal pair at ss_cold then showed mid at -0.11 V at each turn-on, so the clocked pull-down saw 1.73 V from gate to source against a VDD of 1.62 V.

## Cause

The keeper had been added against the steady-state stress of the cascode, which no longer arises about refn, since a floating mid leaves the cascode with only refn plus a threshold. It also served a second purpose. When the complement falls, the pull-down turns off with mid at ground, and half of its channel charge lands on mid, which then has only junction capacitance. The keeper turns on during the same edge and takes mid up to vdd before the charge can pull it below ground.

## Fix

The keeper was restored in every driver. Only the pass keeper (gate-driven NMOS from pass to x) is left out of the drivers about refn, because there the start device, with its gate at VDD, passes the 0.5 V bottom plate by itself.
