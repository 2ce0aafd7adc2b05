# ktm_modulator: vcm pulled down by the boosted drivers

## Failure

The first whole-circuit run at tt (192 cycles of the -3 dBFS sine) held vcm at 0.875 V instead of 0.98 V. Both OTA common modes followed it down, and the quantizer's low threshold sat near -20 mV instead of -40 mV, so the loop chose -1 where 0 was due.

## Cause

Every boosted gate driver lifts the bottom plate of its capacitor from 0 V to its reference node once a cycle, which takes about Cl (node + VDD) from that node. The four drivers referenced to vcm drew 2.5 pC a cycle (24 to 44 uA over the corners) from a divider tap with a 4.8 kohm source, and the two referenced to tap 8 drew 0.4 pC a cycle from a 7.5 kohm source, which also moved the threshold taps. A buffer on vcm was not taken: a PMOS pass device on a 10 pF node needs its own compensation, and a source follower has no headroom at 1.62 V.

## Fix

The drivers that were referenced to vcm and tap 8 are referenced to refn, a buffered reference behind 5 ohm with 10 pF inside the macro. Their switches now see Vgs of VDD - 0.48 V on nodes near 0.98 V, which raised the first integrator's settling at ss_hot from 20.6 to 22.9 ns (bar 30 ns). The charge they draw from refn flows against the 20 uA that the divider returns into refn. The boot capacitors were resized to the real gate loads. The quantizer thresholds moved to taps 12 and 13, at the common mode of V2.
