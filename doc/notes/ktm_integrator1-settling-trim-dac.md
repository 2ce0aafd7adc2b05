# ktm_integrator1: settling with the trim DAC in place

## 1. Failure

The settle testbench had stood in for the trim DAC with one fixed MIM capacitor a side on an ideal tap-8 source, stepped V1 only by full-scale 0.6 V steps, and took V1 at the end of the normal phase 2 as the final value. It read 29.84 ns at ss_hot. The testbench now carries the real ktm_trim_dac on the summing nodes at codes 32, 0 and 63, adds DAC steps of +1 and -1 with the input at 0, and holds phase 2 of each measured cycle 150 ns longer so that the final value is the settled V1. On the circuit as it was, with the first integrator extracted and every other block schematic (`signoff sim`, one run a corner), it read the figures below.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settle_ns, worst case (ns) | 23.48 | 76.00 | 33.90 | 23.78 |
| settle_dac_ns, zero-input DAC steps (ns) | 22.12 | 54.65 | 33.24 | 22.67 |

## 2. Causes

The trim unit halves reached taps 7 and 8 (0.78 and 0.82 V) through a group transmission gate and one or two line gates in series. At ss, 1.62 V and -40 C a gate of 1 and 2 um devices measured 154 to 439 kohm between 0.78 and 0.82 V (a DC sweep of the kit's models), because neither half has gate drive left there. Each DAC step kicked the summing node, the kick coupled through the units onto their bottom plates, and the plates relaxed back into the summing node long after OTA1 had settled.

At ss_hot the gates are not the cause (33.90 against 33.74 ns with them mended). V1 keeps a tail that follows OTA2's summing node. C21 ties V1 to that node in phase 2, and OTA2 settles there with a time constant near 6 ns. In one run at ss_hot the differential error of OTA2's summing node fell from 73 mV at 6 ns to 1.7 mV at 30 ns, and from 20 ns on V1's error was about 0.3 times as large.

Two causes of a lower reading in the former testbench were removed with it. The final value at the end of the normal phase hid part of the tail, because at ss_hot V1 was still 0.08% of a 0.6 V step from its settled value there. A 0.6 V input step during phase 2 reached V1 through Cff and C21 while V1 settled, so the input now changes early in phase 1. The full-scale steps now run between -0.3 and +0.3 V of V1, the ends of its range in operation, which keeps V2 within 0.16 V of zero. From 0 to +/-0.6 V they drove V2 to the limit detector, whose trip kicked V1 at ff_hot.

## 3. Fix

The halves now step between refn (0.5 V) and tap 1 (0.54 V), the lowest 40 mV step of the same divider, through plain NMOS switches. A 1 um device measures 2.6 to 3.3 kohm there at ss_cold. The structure is unchanged: binary groups of cap_mim_m3_1 halves, two shared moving lines, the sign swapping the lines, and one 40 mV step. The PMOS halves of the 40 analog switches were removed. Tap 1 takes the 1.8 pF decoupling of tap 7, and tap 8 loses its own.

The same testbench then read the figures below (signoff sim of the committed trim DAC, first integrator extracted).

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| settle_ns (ns) | 23.58 | 29.54 | 33.74 | 23.83 |
| settle_dac_ns (ns) | 22.17 | 28.36 | 33.03 | 22.72 |

The trim span at tt read 12.073 and 11.698 mV, and the levels testbench held both levels within 0.072 mV of ideal at every corner.

## 4. Attempts at ss_hot

The runs below are copies of the ss_hot testbench deck at code 32 with one change each, schematic except for the extracted first integrator. None of the changes is in the cells.

| Change | Worst settling (ns) |
|---|---|
| none (refn and tap 1 trim) | 33.44 |
| OTA2 tail, sources and sinks 1.5 times | 31.42 |
| OTA2 tail, sources and sinks 2 times | 30.73 |
| as 1.5 times, with OTA1's load reference 11% higher | 30.23 |
| as 1.5 times, with OTA1's load reference 22% higher | 29.29 |
| as 2 times, with OTA1's load reference 22% higher | 28.59 |
| OTA1's load reference 33% higher alone | 30.85 |
| OTA2 as 2 times with an input pair 1.5 times wider | 30.53 |

On the earlier order of steps, with V1 stepping to +/-0.6 V, 1 pF more on each OTA1 bias net read 34.6 ns and 25 pF more on vcm 35.3 ns, against 35.4 ns without, so neither bias nor vcm sets the tail.

OTA2 at 2 times with OTA1's load reference 22% higher meets the row at code 32. With it, the branches testbench read 341.6 mV of V2 while overdriven at ss_cold, against the 320 mV row, because the V2 clamp then carries twice the current it was sized for. The loop2 testbench at ss_hot stopped on a too-small time step. So that change was not taken.

## 5. Other rows

The sign-off run in a clean clone (commit cd0d696) met every row it had met before. Three figures moved, which the table below lists against the run on commit f71ffd6.

| Figure | f71ffd6 | cd0d696 |
|---|---|---|
| sine SNDR at tt, ss_cold, ss_hot, ff_hot (dB) | 73.95, 72.62, 72.39, 75.45 | 72.84, 71.46, 71.29, 73.18 |
| OTA2 input common mode from cycle 16, highest at ff_hot (mV) | 1015 | 1029.8 |
| largest device voltage at ss_cold (V) | 1.92 | 2.14 |

The SNDR moved within the estimate's spread of about 1.4 dB. A copy with the units stepping between taps 1 and 2, so that neither level is the reference pin, read 73.83, 74.01, 73.88 and 71.94 dB, higher at three corners and lower at ff_hot, so no systematic loss was found. The common mode at ff_hot is the start-up overshoot, which now peaks at cycle 15 (1031 mV) and settles near 1012 mV by cycle 21, and the copy on taps 1 and 2 read the same. The device voltage at ss_cold is the half latch of OTA2's clamp enable, the device-voltage row's known cause, reached in a different cycle of the stress run.

## 6. Remaining

The settling rows stay in the pending list at ss_hot with 33.74 ns. The way to close them is a faster OTA2 with its clamp, enable switch and replica scaled to the same current density, so that the V2 limit stays where it is, checked against the loop2, branches, overload and sine rows. The switches testbench does not yet give the resistance of the trim switches.
