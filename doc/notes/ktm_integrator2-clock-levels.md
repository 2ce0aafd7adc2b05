# ktm_integrator2: switches with clocks at refn plus VDD

## 1. Cause

The boosted phases of ktm_clocks now reach refn + VDD (2.12 V at 1.62 V supply) instead of vcm + VDD. A switch on a node near 0.98 V sees 1.14 V of gate drive at ss_cold, and the gate-side refresh switches of the previous output clamp, whose nodes sit at 1.2 to 1.6 V, do not conduct at all.

## 2. Fix

The network and common-mode switches kept their sizes. A run of the branches testbench with both clamps removed gave branch gains of 1.004 to 1.011 at ss_cold and 1.002 to 1.009 at ss_hot, so integrator 2 still settles in phase 2 with these gate levels. The output clamp was redesigned with PMOS switches on its gate side, driven by a vdd-level latch, as the output-limit note describes.
