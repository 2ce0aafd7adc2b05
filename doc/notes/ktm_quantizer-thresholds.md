# ktm_quantizer: thresholds and hysteresis

## 1. Design

This section describes the dynamic comparator that the cell first held. It now has a static preamplifier ahead of each latch, which the mismatch note describes. Each comparator was a StrongARM latch with two input pairs on one clocked tail. The signal pair takes v2p and v2n, and the threshold pair takes tlo (vcm, tap 12, 0.98 V) and thi (t13, tap 13, 1.02 V). The pairs are crossed between the two comparators, so qhi is high when (v2p - v2n) > (thi - tlo) and qlo is high when (v2p - v2n) > (tlo - thi). Both comparators fire on the rising edge of p1 and reset while p1 is low. Two inverters copy the latch nodes into a ratioed SR latch, which holds the decision through phase 2. A NOR and a NAND on the two SR latches give qhi and qlo, the sorted decisions (ktm_quantizer-start-codes), and drive the pins and ktm_clocks.

The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| v2p, v2n | input | second integrator output, common mode 0.98 V |
| tlo, thi | input | divider taps 12 and 13, decoupled, thi - tlo = +40 mV |
| p1 | input | phase 1, vdd level |
| qhi, qlo | output | thermometer decision, held through phase 2 |
| vdd, vss | supply | |

Each comparator has 21 transistors, and the sort adds 8 (50 for the cell), against 31 a comparator (62) in the first version. The tail nodes xl and xr lost their own reset devices, and the NOR SR latch with its two-stage buffer and dummy load was replaced by a ratioed latch.

## 2. Threshold gain

The threshold pair sits at a common mode of 1.00 V and the signal pair at 0.98 V. With both pairs 4 um wide the thresholds came out at 45.0 to 46.8 mV over the corners, because the 20 mV higher gate level raises the threshold pair's gm by about 14 percent. A run with the taps moved to 0.96 V and 1.00 V gave 40.75 mV at ff_hot, which confirmed the cause. The threshold pair is drawn 3.5 um wide against 4 um for the signal pair. The ratio holds at every corner because the overdrive of both pairs follows the same process and temperature.

## 3. Hysteresis

A NAND or NOR latch gate on a comparator node carries a Miller charge that depends on the stored state, so the previous decision biases the next one. The first version measured 5 to 17 mV of hysteresis with a NAND latch on the comparator nodes. A version that set the ratioed latch with PMOS devices driven directly from the comparator nodes measured 1 to 6 mV. Inverters between the comparator nodes and the latch present the same load in reset whatever the state, and the hysteresis stays within the 0.5 mV step of the ramp. Removing the reset devices of xl and xr moved the thresholds by about 1 mV and left the hysteresis unchanged, because both nodes recharge through the latch NMOS to one level during the 40 ns reset.

## 4. Measured

The quantizer testbench drives tlo and thi as ktm_trim_dac presents them (vcm through 4.8 kohm with 5 pF, t13 through 3.47 kohm with 1.8 pF) and ramps V2 at 0.5 mV a cycle through both thresholds and back, so each figure is resolved to 0.5 mV. The results at each corner, with the sorted outputs, are listed below.

| Corner | thr_hi_mv | thr_lo_mv | hysteresis hi, lo (mV) | decision_ns |
|---|---|---|---|---|
| tt | 38.75 | -38.75 | 0.5, 0.5 | 0.46 |
| ss_cold | 40.25 | -40.0 | 0.5, 1.0 | 0.85 |
| ss_hot | 38.75 | -38.75 | 0.5, 0.5 | 0.64 |
| ff_hot | 38.25 | -38.25 | 0.5, 0.5 | 0.35 |

The decision time runs from the rising edge of p1 to qhi at 0.8 V, with V2 set 1 mV above the measured upper threshold. With both taps driven through 4.8 kohm and 1.8 pF, as in the first version of the testbench, the thresholds read 39.25 to 40.75 mV. The unequal tap capacitance takes about 1 mV from each threshold, because the threshold pairs draw charge from both taps at each decision. Trip-point mismatch is covered in ktm_quantizer-mismatch.
