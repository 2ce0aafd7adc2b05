# ktm_quantizer: thresholds and hysteresis

## 1. Design

Each comparator is a StrongARM latch with two input pairs on one clocked tail. The signal pair takes v2p and v2n, and the threshold pair takes t7 and t8, crossed so that qhi trips at (v2p - v2n) = t8 - t7 and qlo at t7 - t8. Both fire on the rising edge of p1 and reset while p1 is low. Inverters copy the two latch nodes into a NOR SR latch, which holds the decision through phase 2, and a two-stage buffer drives the pin and ktm_clocks.

## 2. Threshold gain

The threshold pair sits at 0.8 V and the signal pair at 0.98 V, so with equal widths the threshold pair has much less transconductance and the threshold came out at 15 mV instead of 40 mV at tt. The threshold pair was widened to 16 um against 4 um. Because the ratio of the two transconductances follows the overdrive of each pair, the threshold still moves with the corner.

## 3. Hysteresis

With the NAND SR latch on the comparator nodes, the testbench measured 5 to 17 mV of hysteresis. Each comparator node drove a gate whose Miller charge depended on the stored state, so the previous decision biased the next one. Inverters now isolate the latch, and the hysteresis fell to the 0.5 mV step of the ramp.

## 4. Measured

The quantizer testbench ramps V2 at 0.5 mV a cycle through both thresholds and back, so each figure is resolved to 0.5 mV.

| Corner | thr_hi_mv | thr_lo_mv | hysteresis hi, lo (mV) | decision_ns |
|---|---|---|---|---|
| tt | 35.75 | -36.0 | 0.5, 1.0 | 0.61 |
| ss_cold | 22.25 | -22.25 | 0.5, 0.5 | 0.90 |
| ss_hot | 43.75 | -43.75 | 0.5, 0.5 | 0.86 |
| ff_hot | 47.75 | -47.75 | 0.5, 0.5 | 0.48 |

The decision time runs from the rising edge of p1 to qhi at 0.8 V, with V2 set 1 mV above the measured upper threshold. The thresholds spread from 22 mV at ss_cold to 48 mV at ff_hot against the planned 40 mV, so the threshold gain still needs work or must be carried by the model.
