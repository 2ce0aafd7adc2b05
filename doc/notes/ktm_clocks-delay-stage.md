# ktm_clocks: delay stage pushed past the rails by its own input

## Failure

The lighter loads of the reworked drivers shortened the delay of p1d and p2d to 0.20 to 0.34 ns at tt. Lengthening the delay inverter from L 0.35 um to 0.5 um restored about 0.4 ns, but the transient check of every terminal pair then showed p1db and p2db about 0.15 V past the rails at ss_cold and 0.20 V at ff_hot, up to 2.18 V across the devices on those nodes. The L 0.35 um stage had already reached 1.73 V at ss_cold.

## Cause

Each edge of p1 or p2 reaches the delay node through the gate-to-channel capacitance of the delay inverter before that inverter can respond. The charge grows with the gate length, and the node was held only by the weak inverter itself and the gates it drives.

## Fix

The delay inverter is now a 0.5/1 um device at L 0.15 um into a 30 fF cap_mim_m3_1 on the delay node. The delay is 0.29 to 0.82 ns over the corners, and the check at ss_cold and ff_hot no longer lists p1db or p2db.
