# ktm_quantizer: trip-point mismatch

## 1. Testbench

The mismatch testbench (quantizer_mc) finds the rising trip point of each output by bisection. One trial is a transient of four cycles: V2 at -100 mV, the test level for qhi, -100 mV again, the test level for qlo. Each test level is therefore approached from below, and both outputs are read in one transient. The two window edges (128 mV wide about +40 and -40 mV) are simulated first, and the figures are printed only if both outputs change state inside their windows. Nine halvings leave an interval of 0.25 mV. A sample costs 11 transients of 310 ns. The taps are driven as ktm_trim_dac presents them, t13 through 3.47 kohm with 1.8 pF and vcm through 4.8 kohm with 5 pF, because the charge that the threshold pairs draw at each decision depends on them (section 3).

The trip points are those of the sorted outputs (ktm_quantizer-start-codes), which are the thresholds that the loop sees. Without mismatch the testbench reads +39.375 and -38.625 mV at tt, within 0.4 mV of the rising thresholds of the ramp testbench.

## 2. Bound from the loop

The rows hold the mean of each trip point within 2 mV of its target and the mean plus and minus three sigma within 10 mV. The bound comes from the architecture's difference equations (65,536 samples, Hann window, -3 dBFS near 10 kHz, V2 limited to +/-0.3 V, five start phases), with one or both thresholds moved. The results are listed below.

| qhi threshold (mV) | qlo threshold (mV) | SQNR (dB) | Largest abs(V2) (V) |
|---|---|---|---|
| 40 | -40 | 77.7 to 79.8 | 0.209 |
| 35 | -40 | 77.9 to 78.9 | 0.237 |
| 30 | -40 | 76.0 to 77.2 | 0.253 |
| 25 | -40 | 74.0 to 74.7 | 0.272 |
| 50 | -40 | 79.8 to 80.9 | 0.194 |
| 65 | -40 | 78.4 to 79.7 | 0.209 |
| 35 | -35 | 75.7 to 76.8 | 0.250 |
| 30 | -30 | 72.7 to 74.2 | 0.292 |

A threshold moved away from zero costs nothing up to 25 mV, while one moved 10 mV toward zero costs up to 2 dB and brings V2 closer to its limit. The bound is set at 10 mV on both sides, since the direction of a mismatch error is not known.

## 3. Measured

The 20 fixed seeds at tt gave the results below for the cell as built (signal pair 4/0.15 um, threshold pair 3.5/0.15 um, latch 2/0.15 um).

| Figure | Mean (mV) | Sigma (mV) | Least (mV) | Greatest (mV) | Mean -/+ 3 sigma (mV) |
|---|---|---|---|---|---|
| hi_trip_mv | 34.96 | 20.6 | -10.875 | 73.375 | -26.8, 96.7 |
| lo_trip_mv | -40.14 | 16.9 | -70.125 | -6.125 | -90.8, 10.5 |

All four rows are missed except quantizer_lo_mean. A sigma near 20 mV agrees with the kit's mismatch model, which gives 6.9 mV of threshold sigma to one 4/0.15 um nfet_01v8 and about 11 mV to one 2/0.15 um latch device.

Larger devices were tried. The versions below were run with the same seeds. The first five drove both taps through 4.8 kohm with 1.8 pF, as the ramp testbench then did, and the last two as the divider presents them.

| Signal pair | Threshold pair | Latch NMOS, PMOS | Sigma hi, lo (mV) |
|---|---|---|---|
| 16/0.5 | 14/0.5 | 4/0.3, 4/0.3 | 4.2, 2.8 |
| 24/0.5 | 21/0.5 | 8/0.3, 8/0.3 | 3.4, 2.4 |
| 20/1 | 17.5/1 | 8/0.3, 8/0.3 | 2.5, 1.7 |
| 20/1 | 17.5/1 | 8/0.5, 12/0.5 | 2.5, 1.8 |
| 28/1 | 24.5/1 | 8/0.3, 8/0.3 | 2.2, 1.5 |
| 8/0.3 | 3.5/0.15 | 4/0.3, 4/0.3 | 13.0, 9.5 |
| 8/0.3 | 3.5/0.15 | 2/0.15, 2/0.15 | 13.4, 9.9 |

The input pairs set the spread, and the latch adds little. The 20/1 um version would meet the spread rows once its width ratio is retuned, but with the divider's own tap impedances its nominal trip points fell from +/-43 mV to +25 and -25 mV at tt. At each decision the two threshold devices on each tap draw about 90 fC as their channels form, which pulled t13 (1.8 pF) down by 51 mV and vcm (5 pF) by 17 mV during the decision. The cell as built draws about a fifteenth of that. With the threshold pair held at 3.5/0.15 um, a larger signal pair leaves about 13 mV of sigma, because the threshold pair then dominates.

A last version fed each threshold pair through 20 kohm with 5 pF of its own (signal pair 20/1 um, threshold pair 14.4/1 um, latch 8/0.3 um). It met all four rows in this testbench (sigma 1.5 and 2.1 mV, means +39.3 and -40.8 mV), read 38.25 to 43 mV over the four corners in the ramp testbench, and kept t13 - vcm within 40 +/- 1.2 mV at each decision. In the 32-cycle whole-circuit deck at ss_cold, however, the signal pair's gate charge pulled V2's common mode from 0.955 V to 0.753 V at every decision (21 mV with the cell as built), so the upper output tripped only near 140 mV and the loop ran with V2 between +35 and +145 mV. This testbench drives V2 through 200 ohm with 0.8 pF, which is far stiffer than OTA2 at the moment of decision, so it could not show that. The version was not kept, so the cell stays as built and three of the four rows stand missed.

## 4. Proposed change

A dynamic comparator draws the channel charge of its input pairs from its inputs at every decision, so its input area cannot grow much on V2 or on the taps. The spread can be cut by a change of structure, neither simulated here:

- A static preamplifier ahead of each latch, whose input pairs conduct in both phases and so draw no charge at the decision. Pairs of about 20 um2 would then set the spread, as in the versions above, and the preamplifier's gain divides the latch offset. A few microamperes per comparator stay within the 20 uA that the power budget gives the comparators.
- A wider tap span (for example taps 14 and 10, 160 mV apart and centred on vcm) with a threshold pair a quarter of the signal pair's weight, which divides the threshold pair's share of the spread by four. This changes the ports of ktm_quantizer and ktm_modulator and the taps of ktm_trim_dac.

Either version must pass the whole-circuit deck as well as this testbench, because of the V2 loading shown above.

## 5. Static preamplifier

The first proposal of section 4 is built. Each comparator now has a static preamplifier ahead of its StrongARM latch. The signal pair and the threshold pair are drawn alike (8/2.5 um, 20 um2 a device) and each has a tail of its own (4/8 um, 2 uA at tt). Their drain currents are summed on two 200 kohm loads, which hang from a shared 75 kohm resistor to vdd. The latch input pair (4/0.5 um) takes the preamplifier outputs, and the latch, its reset, the isolation inverters, the SR latch and the sort are as before, with reset devices added on xl and xr.

The input pairs conduct in both phases, so V2 and the taps carry a fixed gate load and give up no channel charge at the decision. Because the tails are separate, the threshold gain is set by the tail ratio, and the 20 mV between the common modes of V2 and the taps needs no width ratio. The preamplifier gain is 3.3 at tt. The shared resistor puts the output common mode at 1.0 V (ss_cold), 1.13 V (tt) and 1.28 V (ff_hot), against 1.57 V at tt with the loads taken straight to vdd. The latch pair's overdrive then falls from about 1 V to about 0.6 V, which raises its gm/I and lowers the share of the latch devices in the offset.

The tails are biased from a fifth sink of ktm_bias (XMN5, 2/2 um, 2.5 uA at 10 uA in), which a PMOS diode in the quantizer mirrors into an NMOS diode of the tails' size. The new port is listed below. ktm_modulator connects it to ib5, and every testbench that places the quantizer connects it as well (quantizer and quantizer_mc through a ktm_bias of their own with its 10 uA reference, loop2 through a fifth device of its bias stand-in).

| Port | Direction | Description |
|---|---|---|
| ib | input | preamplifier bias, 2.5 uA sink from ktm_bias (ib5) |

The quantizer now draws 12.1 uA from vdd when idle at tt (10.6 uA at ss_cold, 15.0 uA at ff_hot), including the ib5 leg, against 0.1 uA before. Averaged over a cycle with both comparators firing, it draws 14.2 uA at tt against 1.6 uA. These figures come from a transient of the cell on a supply of its own, with the taps driven as in the testbenches.

### 5.1 Versions

Two effects were found on the way. In a first version (4/5 um pairs, 120 kohm loads, gain 1.7) xl and xr recharged through the latch NMOS alone and kept part of the last decision. After a cycle at V2 = -100 mV the upper trip point read 44.6 mV in this testbench without mismatch, against 40.25 mV in the ramp testbench. Reset devices on xl and xr, with the gain raised to 3.3, brought it to 40.375 mV. With the loads taken straight to vdd, the latch offset still counted after division by the gain, so 30 um2 pairs at a gain of 2.75 spread more than 20 um2 pairs at 3.3. The versions run with the 20 seeds at tt are listed below.

| Version | hi mean, sigma (mV) | lo mean, sigma (mV) | hi mean -/+ 3 sigma (mV) | lo mean -/+ 3 sigma (mV) |
|---|---|---|---|---|
| 8/2.5 um pairs, 200 kohm loads to vdd | 40.85, 2.00 | -40.43, 2.56 | 34.85, 46.85 | -48.10, -32.75 |
| 12/2.5 um pairs, 130 kohm loads to vdd | 41.23, 2.62 | -40.85, 3.14 | 33.35, 49.10 | -50.28, -31.42 |
| 8/2.5 um pairs, 200 kohm loads on 75 kohm (built) | 40.16, 1.84 | -40.10, 2.08 | 34.63, 45.70 | -46.35, -33.85 |

### 5.2 Measured

The cell as built meets all four rows. Over the 20 seeds at tt the upper trip point ranged from 36.875 to 45.375 mV and the lower from -43.625 to -35.875 mV. Without mismatch this testbench reads +40.375 and -40.125 mV at tt. The ramp testbench gives the results below.

| Corner | thr_hi_mv | thr_lo_mv | hysteresis hi, lo (mV) | decision_ns |
|---|---|---|---|---|
| tt | 40.25 | -40.25 | 0.5, 0.5 | 0.65 |
| ss_cold | 40.25 | -40.25 | 0.5, 0.5 | 1.30 |
| ss_hot | 40.25 | -40.25 | 0.5, 0.5 | 1.91 |
| ff_hot | 40.25 | -40.25 | 0.5, 0.5 | 0.50 |

The 32-cycle whole-circuit deck (cycle) was run at ss_cold and ff_hot with a copy that saved V2, t13 and vcm, once with the old cell and once with the new one. The figures below are taken from cycles 15 to 31. The drop is the fall of V2's common mode in the 8 ns after p1 rises, and it holds whatever else the circuit draws from V2 at that edge. The error is the largest amount by which V2 lay past the threshold that t13 - vcm set just before the decision, against the decision taken, over cycles 1 to 31.

| Corner, cell | Common-mode drop (mV) | V2 common mode at decision (V) | t13 - vcm at decision (mV) | Largest decision error (mV) |
|---|---|---|---|---|
| ss_cold, old | 20.5 to 22.3 | 0.950 to 0.959 | 41.5 to 43.9 | 30.7 |
| ss_cold, new | 8.0 to 12.7 | 0.942 to 0.954 | 41.6 to 44.1 | none, closest 3.4 mV inside |
| ff_hot, old | 41.3 to 42.0 | 1.002 to 1.005 | 40.8 to 42.7 | 38.3 |
| ff_hot, new | 17.2 to 25.9 | 0.991 to 1.003 | 40.8 to 44.4 | 0.5 |

The new cell follows V2 and the taps to within 0.5 mV at every decision. That one error at ff_hot came in a cycle where t13 - vcm was still settling from 52 to 44 mV during the phase. With the new gate load on V2, OTA2's phase margin in loop2 reads 76.5 degrees at tt and 71.8 degrees at ss_cold.
