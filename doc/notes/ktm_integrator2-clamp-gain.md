# ktm_integrator2: output clamp enabled by a limit detector

## 1. Design

The detector described here was later changed to a replica-size device on a tie of its own with a cascoded sink, after it was found tripping inside the signal range at ff_hot (see the note on the limit detector tripping inside the signal range at ff_hot). The rest of this note gives the version it replaced.

The two clamps of OTA2 (xca, xcb, W 48 um, L 0.3 um) keep their gate ties and their replica refresh, but each clamp now has a PMOS switch in its drain (xea, xeb) and stays open until a detector sees V2 near the limit. An open clamp conducts nothing, so at small V2 the only load that the limit adds to OTA2 is the leak of the two small detectors. A small NMOS (xka, xkb) shorts the drain of the open clamp to its source, so that the clamp cannot discharge its own drain node into the output while the tie settles after power-up.

Each detector (xda, xdb, W 10 um, L 0.3 um) has its gate on a tie of its own (gda, gdb) and its source on the opposite output, so it sees the gate-source voltage of its clamp. It draws from a folded cascode with a 10 uA source and a 7.5 uA sink, and trips when it takes 2.5 uA, which is a third of the clamp density at 40 uA. The cascode output (ena) then falls, a PMOS driver raises xa, and an NMOS pulls the enable gate (pa) to ground. At ss_cold ena must fall by about 1 V before the driver conducts, because the pfet threshold is near 1 V there, so the driver is kept small (W 1 um, L 0.15 um) to keep ena light. Its leakage at ff_hot, with ena 0.27 V below vdd, stays below the 2.5 uA release on xa. The switch closes 1 to 2 ns after V2 passes the trip point and opens again some tens of nanoseconds after V2 falls below it.

The switch is in the drain and not in the source because the clamp stays saturated with 0.3 V across it, so the drop of the switch does not move the limit. An NMOS in the source dropped 60 to 110 mV at 40 uA and moved the limit by as much.

The tie capacitor is 200 fF instead of 100 fF. The open clamp has its channel at the potential of the opposite output, so its gate capacitance pulls the tie down as V2 grows, which raises the level at which the closed clamp holds V2. The larger tie halves that droop. The detector has its own 50 fF tie (xcda, xcdb), refreshed with the clamp tie in phase 1 (xs21, xs22), because on the clamp tie it tripped about 20 mV later at ss_cold.

The PMOS cascodes of the fold (xp5, xp6) are now W 27 um, L 0.5 um instead of W 16 um, L 0.3 um, because at ff_hot the PMOS side set 0.53 uS of the 0.63 uS of output conductance without the clamps. The effect of this change alone was not measured.

The two detector sources add 20 uA of idle current.

## 2. Figures

The figures below were taken from the loop2 and branches testbenches on the schematic of this version.

| Corner | gain_phase1_db | pm_deg | cm_pm_deg | gain_c21_pos | gain_c21_neg | v2_limit_mv |
|---|---|---|---|---|---|---|
| tt | 61.8 | 70.8 | 94.3 | 0.9969 | 0.9972 | 292 |
| ss_cold | 64.3 | 64.8 | 94.0 | 1.0034 | 1.0047 | 314 |
| ss_hot | 51.9 | 74.6 | 92.2 | 0.9965 | 0.9963 | 279 |
| ff_hot | 48.8 | 76.8 | 92.7 | 0.9875 | 0.9905 | 292 |

Before this change the same testbenches gave 34.8 dB and 27.4 dB of phase 1 gain at ss_hot and ff_hot, and branch gains of 0.932 and 0.972 at ss_hot. The OTA2 supply current in the loop2 testbench rose from 170.5 to 183.9 uA at ss_hot and from 176.5 to 197.1 uA at ff_hot.

The loop2 testbench holds ga and gb through 1 Gohm for its operating point but not the detector ties, which float in the phase 2 operating point. At tt and ff_hot the detectors then sit on, the clamps close, and the phase 2 gain printed by that testbench (gain_phase2_db) reads 23 dB and 14 dB. This is a property of the held operating point only. Phase 1, which the gain row uses, connects the detector ties to ga and gb, and the phase margin of phase 2 stays above 99 degrees. A testbench that holds gda and gdb as it holds ga and gb would remove the effect.

## 3. Failures met

The versions below were simulated in copies of the loop2 and branches testbenches with the cell replaced. The gains are the C21 branch gains with V1 at +0.3 V and -0.3 V.

| Version | Figures | Cause of the failure |
|---|---|---|
| Both clamps removed, for reference | loop2 59.5 dB at ff_hot; branch gains 0.991 and 0.992 at ff_hot, 0.998 and 0.999 at tt | no limit |
| NMOS switch in the clamp source, W 16 um, detector W 12 um with a 1 uA PMOS load and a PMOS inverter | 49.1 dB, 0.992 and 0.998, limit 410 mV at ss_hot | the source switch dropped 60 to 110 mV at 40 uA with its gate at vdd and its body 0.8 V below the source, and the clamp lost that much gate drive |
| PMOS switch in the drain, same detector | 49.3 dB, 0.995 and 0.998, limit 297 mV at ss_hot; limit 701 mV at ss_cold | the detector drain cannot fall below v2n, and the PMOS inverter after it needs its gate about 1 V below vdd at ss_cold, where the pfet threshold is near 1 V |
| Detector into a PMOS diode mirror | limit 1117 mV at ss_cold; 0.985 and 0.987 at ff_hot | the diode takes 0.8 V of the 1.62 V supply, which leaves the detector no drain voltage above v2n at -40 C |
| Detector W 16 um into a 5 uA and 2.5 uA folded cascode, tie 200 fF | ss_cold 60.6 dB, limit 334 mV; ff_hot 45.4 dB, 0.984 and 0.986 | the detector tripped at a fifth of the clamp density and leaked 64 nA at V2 = 0 at ff_hot, and at ss_cold the tie drooped by 47 mV at V2 = 0.25 V, so the trip came late |
| NMOS switch in the source, W 48 um, detector W 8 um | ff_hot 48.7 dB; limit 428 mV at ss_cold | the source switch still dropped 0.1 V at ss_cold |
| Detector W 8 um with its own tie | limit 341 mV at ss_cold; 0.981 at ff_hot | the 2.5 uA sink let ena fall at only 0.5 V/ns, so the switch closed after V2 had passed 0.32 V |
| 10 uA and 7.5 uA folded cascode, detector W 10 um | ss_cold limit 311 mV, 1.003 and 1.004; ss_hot limit 281 mV, 0.996 and 0.996 | carried into the later versions |
| PMOS cascodes xp5, xp6 at L 0.5 um, driver W 2 um | 0.953 and 0.978 at ff_hot | the enable driver (W 2 um, L 0.15 um) leaked more than its 1 uA release at ff_hot with ena 0.27 V below vdd, so the clamps were closed at rest |
| Driver at L 0.3 um, 2.5 uA release | 0.981 and 0.981, limit 296 mV at ff_hot | the drain of the open clamp charged to 0.7 V above v2p during start-up, and the clamp kept discharging it into the output through the measured cycles |
| Open clamp shorted to its source, driver W 2 um, L 0.3 um | tt 61.8 dB, 0.997 and 0.997, limit 309 mV; ff_hot 48.6 dB, 0.987 and 0.990, limit 291 mV; ss_cold 64.3 dB, limit 323 mV | the driver gate loads ena, which the 7.5 uA sink must pull down by about 1 V at ss_cold, so the switch closed late |
| Detector back on ga, without its own tie | ss_hot 52.1 dB; limit 330 mV at ss_cold | the clamp gate pulls the shared tie down as V2 grows, and the trip comes about 20 mV later |
| Own detector tie, 20 uA source and 17.5 uA sink in the detector cascode | ena rested at 0.1 to 0.2 V at ss_cold and ff_hot | the source ran with 0.18 V across it and lost more than the 2.5 uA margin, so the clamps were closed at rest |
| Driver W 4 um, L 0.3 um, pull-down W 8 um | limit 329 mV at ss_cold | the larger driver gate slowed ena further, and the switch closed 2 ns after V2 passed 0.27 V |
| Driver W 1 um, L 0.15 um, pull-down W 8 um | ss_cold limit 315 mV, 1.004 and 1.005; ff_hot limit 291 mV, 0.987 and 0.990 | kept |

## 4. Remaining shortfall

At ff_hot the C21 branch gain with V1 at +0.3 V is 0.9875, below its 0.99 limit. Without any clamp the branch gains at ff_hot are 0.991 and 0.992, so most of the error is the finite gain of OTA2 itself at 125 C and not the limit. The detectors add about 1 uS of load at ff_hot, because each leaks about 40 nA at V2 = 0. That leak is the detector density at V2 = 0 times its width, and it falls by exp(dV/(n Ut)) for each dV that the trip moves toward the limit. A later trip is not possible with this enable path without passing 320 mV at ss_cold, where the limit is 314 mV and ena must fall by 1 V before the driver conducts.

Meeting the row at ff_hot needs more OTA2 gain at 125 C as well as a lower detector leak. At ff_hot the fold nodes see 24 uS (17 uS from the PMOS sources xp3, xp4 at 0.30 V across them, 6.6 uS from the input pair), so longer sources would raise the gain without the clamp. The detector trip can move toward the limit only with a faster enable path at ss_cold, for example a driver that does not need ena 1 V below vdd.
