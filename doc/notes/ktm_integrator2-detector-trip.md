# ktm_integrator2: limit detector tripping inside the signal range at ff_hot

## 1. Failure

The whole-circuit sine read 67.2 dB at ff_hot against 70 dB. A 134-cycle run of the sine bench's stimulus at ff_hot (schematic of OTA2, extracted first integrator, 1 ns samples of the enable path) showed the enable switch of the positive clamp (pa) closing in cycles 37, 86 to 88, 91 to 96 and 110, each time with V2 between 105 and 160 mV. The clamp then held V2 at 150 to 180 mV while the loop asked for more, and each such cycle leaks charge out of the second integrator. The ideal loop at -3 dBFS reaches 189 mV of V2, so at ff_hot the clamp took part in normal operation.

## 2. Cause

A DC sweep of the detector's folded cascode with the bias cell (current pulled from da, enable gate pa read) gave these trip currents with the 7.5 uA sink (W 1.5 um, L 0.5 um) working straight into ena:

| Corner | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| Detector current at which pa falls, uA | 1.39 | 1.89 | 1.87 | 0.60 |
| ena at rest, V | 1.58 | 1.44 | 1.40 | 1.71 |

At ff_hot the sink runs with 1.7 V across its 0.5 um channel and carries well above 7.5 uA, so the 2.5 uA margin to the 10 uA source shrinks. ena also rests only 0.27 V below vdd there, and the enable driver (xia) conducts after ena falls by 80 mV, which happens long before the cascode leaves its linear region. The detector then trips at 0.06 uA/um, a fourteenth of the clamp density, which puts the trip 120 to 140 mV below the limit at 125 C. The same current ratio sits only about 40 mV below the limit at -40 C, because the weak-inversion slope scales with temperature.

## 3. Fix

Two changes, in this order:

1. The sink has an NMOS cascode (xnca, xncb on vbnc), which holds its current at 7.5 uA at every corner. The trip currents became 2.11, 2.31, 2.33 and 1.64 uA at tt, ss_cold, ss_hot and ff_hot.
2. The detector has the replica's size (W 3 um, L 0.3 um) and its own refresh capacitors, 30 fF from refn and 20 fF from vcm (xcdna to xcdvb), on the bottom plates of the clamp refresh. Its tie is then larger than the clamp's by 0.08 of (vcm - refn), about 35 mV, and it trips near the replica density. The trip therefore sits a fixed voltage below the limit, and not a fixed current ratio, so it no longer moves toward small V2 at 125 C.

| Version | v2_limit ss_cold (mV) | v2_limit ff_hot (mV) | C21 gains ff_hot |
|---|---|---|---|
| Before | 314.5 | 291 | 0.9875, 0.9904 |
| Sink W 1 um, 5 uA, no cascode | 352.8 | 324.5 | 0.9873, 0.9904 |
| Cascoded 7.5 uA sink, detector W 12 um | 321.3 | 293.0 | 0.9868, 0.9904 |
| Same, detector W 14 um | 317.7 | | |
| Same, detector W 12 um, sink cascode W 0.75 um | 319.3 | | |
| Cascoded sink, detector at replica size with its own refresh | 310.6 | 279.1 | 0.9864, 0.9900 |

The figures come from the branches testbench on the schematic of OTA2. With the last version, the same 134-cycle ff_hot run showed no closing of either enable switch with V2 up to 167 mV, and the detector tie settled 20 to 50 mV above the clamp tie.

## 4. Loop-gain testbench

The detector tie now has its own refresh node, which floats in the static operating point of the `loop2` testbench. Without a hold the detectors sat on in that operating point and the phase-1 loop gain read 28.3 dB at ff_hot. The testbench therefore holds gda and gdb through 1 Gohm at the detector tie that its transient run reaches, as it already held the clamp gates. A behavioural source for that hold stopped the transient on a too-small time step at ss_hot, and plain voltage sources in series with the outputs run through. With the hold, the loop gain in phase 1 reads 60.3 dB at tt, 55.8 dB at ss_hot and 48.4 dB at ff_hot, and the held detector tie sits 52 to 66 mV above the clamp tie.

## 5. Whole-circuit result

The sine bench on the changed cell (two records of 1024 samples with input noise, extracted first integrator, other blocks schematic, `signoff sim` of the bench at one corner) read 72.1 dB at ff_hot (HD2 -81.2, HD3 -76.1 dBc, ideal loop 73.2 dB), against 67.2 dB before the change. At ss_cold it read 71.1 dB (HD2 -76.5, HD3 -73.9 dBc, ideal loop 74.2 dB), against 68.8 dB with the earlier detector and a 32-cycle lead-in and 68.7 dB with a 64-cycle lead-in. The earlier detector tripped a fixed current ratio below the limit at ss_cold too, so some of the ss_cold gain may come from the same cause, but 2.4 dB is also within twice the estimator's spread, and no run separates the two.

## 6. New failure: enable chatter in overload at ss_hot

The overload bench (full-scale input for 64 cycles, then +0.3 V) read 16 cycles of recovery at ss_hot against 8, where it read 1 cycle before the change. A 51-cycle run of the same deck with 1 ns samples showed the mechanism. In overload the enabled clamp holds V2 near 205 mV, below the detector's trip near 270 mV, so the detector releases, pa rises over about 20 ns, V2 climbs back to the trip, and the clamp snaps V2 down by 70 mV in about 2 ns. This repeats three to four times a cycle. In cycle 31, 20 ns into phase 2, bit_hi fell from high to low while V2 stood at 245 mV and both comparators were in reset, with the enable of the positive clamp releasing and its detector beginning to trip again. The DAC then took level 0 for the rest of the phase and V1 stepped by 0.3 V, In the bench's own run such steps took V1 to 1.15 V during the overload, and from 1.03 V at its end the loop took 16 cycles to unwind. The samples of that run (4 ns maximum step) do not show which node flipped the held decision, so the path from the chatter to the quantizer is not found.

The earlier detector tripped near 220 mV at ss_hot, below the clamp's holding level, so it stayed on through the overload. The detector now needs hysteresis of about 60 mV at 125 C. An extra current into da while the enable is closed gives it, but a current large enough for 60 mV at ss_hot is larger than the whole 1.6 uA margin at ff_hot, where the detector would then never release. A DC sweep with a 0.42/2 um source of that current gave 25 mV at ss_hot and 52 mV at ff_hot. The hysteresis must scale with the margin, so a second detector device can be switched in parallel while the enable is closed.

A copy of the cell with a second device (W 6 um, L 0.3 um, on the same tie and source) whose drain joins da through a PMOS switch on pa was run through the overload and branches testbenches. It triples the detector current while the clamp is enabled, which gives nUt ln 3 of hysteresis, about 49 mV at 125 C and 31 mV at -40 C.

| Copy | Overload recovery ss_hot (cycles) | Overload peak ss_hot (mV) | v2_limit ss_cold (mV) | v2_limit ff_hot (mV) | C21 gains ff_hot |
|---|---|---|---|---|---|
| Committed cell | 16 | 258.5 | 310.6 | 279.1 | 0.9864, 0.9900 |
| Switched second detector | 1 | 230.2 | 327.6 | 277.2 | 0.9874, 0.9905 |

The chatter is gone, but the limit at ss_cold passes 320 mV, because the second device and its switch load the tie and da and the enable closes later at -40 C. The copy was not taken. A smaller second device, or the trip moved a few millivolts earlier at ss_cold by the refresh ratio, are the next candidates.

## 7. Sensitivity of the loop-gain figure to the hold

The clamp gates in the `loop2` testbench are held through behavioural sources and the detector gates through plain series sources. A copy with plain series sources for both read the same phase-1 loop gain at tt (60.3 dB) and ss_hot (55.8 dB), 63.9 dB at ss_cold against 64.3 dB, and 48.4 dB at ff_hot against 57.2 dB in the sign-off run. Both forms hold the same tie voltages, so the operating point at ff_hot is not unique to within the hold, with the clamp and detector near conduction. The figure at ff_hot should be read as between 48 and 57 dB. For one release the testbench held both gates through plain series sources, so that one form did one job and it printed the lower figure. On the cells of the next release that form stopped the ss_hot transient on a too-small time step, so the clamp holds went back to behavioural sources (see the note on the loop2 operating point). With the enable released in phase 1 only (section 8), the mixed form read 57.7 dB at ff_hot and the plain form 48.6 dB at ff_hot and 63.9 dB at ss_cold (`signoff sim` of `loop2`). Setting the operating point from the switching run itself, for example by a node set taken from the transient, was not tried.

## 8. Fix of the chatter: release in phase 1 only

The 1 uA device that releases the enable gate (xpja, xpjb) now draws from vdd through a PMOS switch on ph1b, so the clamp, once enabled, stays enabled until the next phase 1 and is released at most once a cycle. The trip path, the ties and da carry no new load, so the trip and the limit do not move. Releasing in phase 2 instead (switch on ph2b) was tried in a copy, and gave 4 cycles of recovery at ss_hot.

The overload, branches, loop2 and stress testbenches were run on the changed cell (`signoff sim` of each bench at one corner, extracted first integrator, other blocks schematic). The results are listed below.

| Corner | Overload recovery (cycles) | Overload peak (mV) | v2_limit (mV) | C21 gains | Phase-1 loop gain (dB) | Largest device voltage (V) |
|---|---|---|---|---|---|---|
| tt | 1 | 241.8 | | | 60.3 | 2.036 |
| ss_cold | 2 | 252.3 | 310.7 | 1.0029, 1.0043 | | |
| ss_hot | 1 | 250.9 | | | | |
| ff_hot | 1 | 211.3 | 280.6 | 0.9864, 0.9900 | 57.7 | |

The device-voltage figure at tt falls from 2.33 to 2.036 V, and its worst device is again the dac_z driver of ktm_clocks (see the note on device voltages).

### 8.1 Floating enable gate in phase 2

With the release switched off in phase 2, the enable gate (pa, pb) had no driver in that phase when the clamp was open. On the whole release tree (with the clamp-drain keepers of the branch-gain note) the stress testbench at tt then read 2.56 V across xja, because pa was coupled about 0.76 V above vdd while it floated. A half latch now holds the open enable at vdd: a small inverter from pa drives a weak PMOS keeper (W 0.42 um, L 1 um) from vdd to pa, which xja overrides when the detector trips. The runs of this version (`signoff sim`, one corner a run) are listed below.

| Figure | Corner | Result |
|---|---|---|
| overload recovery, peak | ss_hot | 1 cycle, 253.2 mV |
| v2_limit | ss_cold | 307.5 mV |
| C21 gains | ss_cold | 0.9972, 0.9978 |
| largest device voltage | tt | 2.31 V |

The stress figure at tt is now set by pb falling 0.47 V below ground in phase 2, after the detector has released and xjb has turned off while the enable is still held closed. That low state still floats. A keeper for the low side must be switched off in phase 1, or the 1 uA release could not overcome it, and it was not built. The device-voltage row stays open.
