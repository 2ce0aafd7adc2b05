# ktm_integrator2: C21 branch gain at the hot corners

## 1. Design

The feedback capacitor Cf2 is now built as five strips of 300 fF (W 23.51 um, L 6.19 um) on each side, and C21 as two 200 fF squares (W 9.85 um), the size of Cff and Cd2. Every capacitor of the integrator then has the perimeter-to-area ratio of the 200 fF square. The kit's MIM model adds a fixed bias to the width and the length of every plate (0.15 um at cap nom, 0.055 um at cap low, 0.245 um at cap high), and with a single 27.24 um square for Cf2 and a 13.99 um square for C21 that bias changed C21/Cf2 by a different fraction from the areas. Computed from the model, C21/Cf2 was 0.9929 of 4/15 at cap low (ff_hot), 0.9994 at cap nom and 1.0059 at cap high (both ss corners), and Cff/Cf2 and Cd2/Cf2 were 0.9877 and 1.0118 of 2/15 at the two ends. With the strips every ratio stays within 3e-5 of its value over the three cap corners.

Each open clamp also has an always-on PMOS keeper (xha, xhb, W 2 um, L 0.5 um, gate at vss) from its drain to its source, beside the NMOS xka, xkb. xka has its gate at vdd and its source near 0.98 V over a grounded body, so at ss_hot it is close to threshold and the drain of the open clamp (ma, mb) is held only weakly. The clamp gate sits on a tie that follows v2p, and the runs in section 2 point to each step of V2 coupling into that drain node, which then discharges through the clamp into the output for the rest of phase 2. The keeper has about 1 V of source-gate voltage at every corner. When the clamp is enabled it adds a resistive path between the outputs in parallel with the clamp, which lowered the limit at ff_hot by 2 mV.

The detector, its ties and the enable path are unchanged. No branch carries more DC current, and OTA2's supply current in the loop2 testbench at ff_hot is 192.96 uA before and after.

## 2. Separating runs

The runs below are copies of the branches testbench, cut after cycle 24, with one part removed or replaced. "Ideal amplifier" is a behavioural differential source in place of OTA2 (diagnostic copy only). The first group used the committed cell and the second the cell with the capacitor change alone, except for the last row, which adds the keeper.

| Copy | Corner | gain_c21_pos | gain_c21_neg |
|---|---|---|---|
| Committed cell | ff_hot | 0.9864 | 0.9900 |
| Clamps removed | ff_hot | 0.9864 | 0.9900 |
| Clamps and detectors removed | ff_hot | 0.9919 | 0.9923 |
| Ideal amplifier, gain 1e5 | ff_hot | 0.9930 | 0.9929 |
| Ideal amplifier, gain 944 (59.5 dB) | ff_hot | 0.9911 | 0.9920 |
| Capacitor change | ss_hot | 0.9925 | 0.9915 |
| Ideal amplifier, gain 1e5 | ss_hot | 1.0000 | 1.0000 |
| Clamps and detectors removed | ss_hot | 0.9982 | 0.9991 |
| Clamps removed | ss_hot | 0.9944 | 0.9974 |
| Detectors removed | ss_hot | 0.9963 | 0.9932 |
| Detectors and enable switches xea, xeb removed | ss_hot | 0.9967 | 0.9942 |
| Detectors and clamps xca, xcb removed | ss_hot | 0.9978 | 0.9983 |
| Detectors removed, clamp gate on its source | ss_hot | 0.9977 | 0.9986 |
| Detectors removed, xka W 4 um | ss_hot | 0.9971 | 0.9950 |
| Keeper W 2 um, L 0.5 um | ss_hot | 0.9941 | 0.9963 |

The ideal amplifier at ff_hot reproduces the capacitor ratio computed from the model, so the ratio was the largest single loss there, followed by the detectors. The enable switches and the clamp parasitics cost almost nothing at ss_hot, but the clamp with its gate on the tie did. With the detectors removed the summing node at the end of phase 2 still carried 152 uV after a step to V2 = 0 (1.6 uV without the clamps), and it decayed with a time constant near 9 ns against 3.3 ns without the clamps. A wider xka (W 16 um) recovered the same gain as the keeper (0.9941, 0.9964 at ss_hot) but adds its gate to the enable gate pa and raised the ss_hot limit to 314.0 mV, so the keeper was taken.

## 3. Results

The figures below come from `signoff sim` of the branches and loop2 testbenches on the schematic of the changed cell.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain_c21_pos (branches) | 0.9974 | 0.9973 | 0.9941 | 0.9934 |
| gain_c21_neg (branches) | 0.9980 | 0.9980 | 0.9963 | 0.9971 |
| gain_cff (branches) | 0.9956 | 0.9976 | 0.9903 | 0.9913 |
| gain_cd2 (branches) | 0.9980 | 0.9982 | 0.9956 | 0.9959 |
| v2_limit_mv (branches) | 303.3 | 308.7 | 308.7 | 276.7 |
| gain_phase1_db (loop2) | 60.3 | 63.9 | 55.8 | 59.9 |
| pm_deg (loop2) | 70.6 | 64.2 | 77.1 | 74.5 |
| cm_pm_deg (loop2) | 94.7 | 94.0 | 95.1 | 93.9 |
| ota_ua (loop2) | 178.2 | 164.5 | 182.6 | 193.0 |

Before the change the C21 gains were 0.9864 and 0.9900 at ff_hot and 0.9983 and 0.9974 at ss_hot, and the ss_hot limit was 303.9 mV. At ff_hot a loop2 copy with the committed cell read 57.2 dB and 77.8 degrees. The keeper raised the ss_hot limit by about 6 mV, and the cause of that rise was not found.

The overload testbench at ss_hot read a peak of 275.3 mV and 9 cycles of recovery, against 258.5 mV and 16 cycles for the committed cell in a copy of the same run. The rise of the peak was not traced. The recovery row (at most 8 cycles) still misses there, from the enable chatter that the detector note describes.

The 32-cycle whole-circuit deck (`cycle`, ff_hot) gave the same quantizer decisions in every cycle as the committed cell, with V2 at the cycle boundaries larger by up to 1.6 mV, as expected from the ratio at cap low.

## 4. Remaining loss

The limit detectors (xda, xdb) are now the largest loss at 125 C. With the detectors removed from the changed cell the C21 gains read 0.9990 and 0.9994 at ff_hot and 0.9979 and 0.9980 at ss_hot. Each detector conducts from its folded cascode into the opposite output in weak inversion, with a current that grows exponentially with V2, and at the 80 mV that the positive step reaches it costs 0.56 % of that step at ff_hot. A copy with the detector at W 1.5 um read 0.9957 and 0.9980 at ff_hot but 384 mV of limit at ss_cold, because the enable then closes late. A narrower detector must therefore keep its trip current density and the speed of ena at ss_cold, for example with the cascode currents scaled with it.
