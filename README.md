# KTM telemetry modulator

The KTM telemetry modulator is a hard macro on SKY130 for the telemetry channel of a multi-rail PMIC. It is a second-order, discrete-time, low-distortion delta-sigma modulator with a 3-level quantizer, clocked at 12.8 MHz for a 100 kHz band (OSR 64), with a 6-bit offset trim. One delay of the loop sits in the feedback path (shifted loop delay), so the second integrator also forms the feed-forward sum, no active adder is needed, and the quantizer has a whole phase to decide.

```
 inp, inn ──► ktm_bootstrap ──Cs──► ktm_integrator1 ──C21──► ktm_integrator2 ──► ktm_quantizer ──► bit_hi, bit_lo
                  │                 (telescopic OTA1,        (folded OTA2, sums     (two StrongARM,       │
                  │                  a = 1/2, drawn)          C21, Cff and Cd2,      +/-40 mV)            │
                  │                                           enabled V2 clamp)                           │
                  └──────────────Cff────────────────────────────────►▲                                    │
                                      ▲ DAC on Cs         DAC on Cd2 ▲                                    │
                                      └─────────────── V(k), held through the next phase 2 ◄──────────────┘

 phi1, phi2 ──► ktm_clocks: phases, 0.5 ns delayed copies, DAC selects, boosted NMOS gates, PMOS gates n1 n2 n1d n2d
 refp, refn ──► ktm_trim_dac: 15-segment divider (taps 1, 12, 13) and 32 trim unit pairs on the Cs top plates, stepped between refn and tap 1
 ibias      ──► ktm_bias: 10 uA mirrored to both OTAs
```

## Results

The table gives every figure of the sign-off run in CI (`.ci/run` in a clean clone with an empty HOME, on commit cd0d696), which ended SIGNOFF OPEN for both configurations: every failed item is on the pending list. The first integrator is its extracted layout (capacitance only, with its parallel fingers merged) wherever a bench instantiates the whole cell, the phase-margin bench included, and every other block is its schematic with junction areas and estimated wire loads. The sine runs carry a seeded input noise sized from `.noise`, and the noise figure is an estimate from `.noise`. Nothing comes from the model yet.

| Figure (bench) | Bar | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SNDR, -3 dBFS, 2 x 1024 samples with input noise, dB (sine) | 72 at tt, 70 elsewhere | 72.84 | 71.46 | 71.29 | 73.18 |
| Ideal difference-equation loop on the same stimulus, noise and records, dB (sine, not the model) | | 73.84 | 74.18 | 73.46 | 73.28 |
| HD2, dBc (sine) | | -84.9 | -81.4 | -80.7 | -80.4 |
| HD3, dBc (sine) | | -74.7 | -73.4 | -72.3 | -76.4 |
| Input noise of the run, uVrms, estimate from .noise (sine) | | 32.1 | 27.9 | 33.3 | 37.8 |
| Power, mW (sine) | at most 2.2 at tt | 1.001 | 0.845 | 0.912 | 1.201 |
| First-integrator settling to 0.1% of the settled V1, worst of DAC and full-scale steps at trim codes 32, 0 and 63, ns (settle, extracted) | at most 30 | 23.58 | 29.54 | 33.74, unmet | 23.83 |
| First-integrator settling after a zero-input DAC step, ns (settle, extracted) | at most 30 | 22.17 | 28.36 | 33.03, unmet | 22.72 |
| OTA1 phase margin, deg (loop1, extracted) | at least 60 | 75.0 | 71.2 | 74.4 | 73.9 |
| OTA1 common-mode margin, deg (loop1, extracted) | at least 45 | 72.0 | 76.4 | 74.3 | 72.7 |
| OTA2 phase margin, deg (loop2) | at least 60 | 76.6 | 72.8 | 81.2 | 80.9 |
| OTA2 common-mode margin, deg (loop2) | at least 45 | 92.8 | 91.9 | 93.0 | 93.1 |
| OTA2 loop gain in phase 1 with its clamp, dB (loop2) | at least 45 | 60.3 | 63.9 | 55.8 | 58.2 |
| C21 branch gain, V1 at +0.3 V (branches) | 0.99 to 1.01 | 0.9973 | 0.9972 | 0.9933 | 0.9933 |
| C21 branch gain, V1 at -0.3 V (branches) | 0.99 to 1.01 | 0.9978 | 0.9978 | 0.9945 | 0.9969 |
| Second-integrator branches with a wrong sign (branches) | 0 | 0 | 0 | 0 | 0 |
| V2 while overdriven, mV (branches) | at most 320 | 298 | 308 | 299 | 266 |
| Start-up from the supply ramp, cycles (startup) | at most 64 | 18 | 18 | 19 | 20 |
| Invalid thermometer codes after start-up (startup) | 0 | 0 | 0 | 0 | 0 |
| OTA2 input common mode from cycle 16, lowest, mV (startup) | at least 930 | 1001 | 1001 | 1000 | 1007 |
| OTA2 input common mode from cycle 16, highest, mV (startup) | at most 1030 | 1014 | 1016 | 1018 | 1029.8 |
| Level error at 0 V, code 32 held from tt, mV (levels) | at most 1 | 0.068 | 0.046 | 0.055 | 0.071 |
| Level error at +0.3 V, mV (levels) | at most 1 | 0.032 | 0.037 | 0.030 | 0.012 |
| V2 with the input at full scale, mV (overload) | at most 320 | 227 | 243 | 264 | 246 |
| Cycles to read +0.3 V after full scale (overload) | at most 8 | 1 | 1 | 1 | 1 |
| Bootstrapped switch resistance, ohm (switches) | at most 200 | 92 | 99 | 151 | 106 |
| Largest terminal voltage of any MOS device, V (stress) | 1.95, 1.98 at ff_hot | 2.30 | 2.14 | 1.86 | 2.24 |
| In-band input noise, uVrms, estimate from .noise (noise, stretch) | at most 40 | 32.1 | 27.9 | 33.3 | 37.8 |
| Offset before trim over 20 seeds, mV (trim, stretch) | 3 sigma within 12 | mean 0.02, sigma 1.18 | | | |
| Trim span, code 0 against 32, mV (trimspan) | 11.7 to 12.9 | 12.07 | | | |
| Trim span, code 32 against 63, mV (trimspan) | 11.3 to 12.5 | 11.70 | | | |
| Upper quantizer trip point over 20 seeds, mV (quantizer_mc) | mean 38 to 42, 3 sigma within 30 to 50 | mean 40.16, sigma 1.84 | | | |
| Lower quantizer trip point over 20 seeds, mV (quantizer_mc) | mean -42 to -38, 3 sigma within -50 to -30 | mean -40.10, sigma 2.08 | | | |
| SNDR from the model, dB | at least 74 | open: no model yet | | | |

The drawn first integrator (`signoff run signoff/ktm_integrator1.toml`, same CI run, SIGNOFF OPEN) passes DRC, matches its schematic in Netgen, covers 35,832 um² and catches the planted fault `pair_gates_crossed` by LVS. Its settling row uses the same settle bench as the modulator's and is open at ss_hot (33.74 ns). Its layout is in `doc/plots/ktm_integrator1_layout.png`, drawn from the GDS of that commit by `make layout-png`.

![layout](doc/plots/ktm_integrator1_layout.png)

The spectrum of the tt sine records of the same CI run is in `doc/plots/sine_spectrum_tt.png` (first integrator extracted, other blocks schematic, mean of the two records' 4-term Blackman-Harris spectra, made by `scripts/plot_spectrum.py`).

![spectrum](doc/plots/sine_spectrum_tt.png)

## Open items

Every row, cell and fault of the specification that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list. The main ones are the real-number SystemVerilog model (the `sndr`, `agree_*` and `residual_offset` rows wait for it) and the trim search logic with its flow. Of the transistor rows, the first-integrator settling rows are missed at ss_hot, 33.74 ns against 30, because V1 follows OTA2's slow settling through C21 there. The best of the recorded attempts read 28.6 ns with OTA2's main branch at twice its current and OTA1's load reference 22% higher, but V2 then passed its 320 mV limit at ss_cold, so it was not taken (`doc/notes/ktm_integrator1-settling-trim-dac.md`). Two figures of the release came close to their rows. OTA2's input common mode at ff_hot reads 1029.8 mV from cycle 16 against 1030, because its start-up overshoot now peaks at cycle 15 (1031 mV) and settles near 1012 mV by cycle 21. The sine figures read 1.1 to 2.3 dB below those of the run on f71ffd6, within the spread of the estimate, and a copy with the trim units on taps 1 and 2 (`signoff sim` of the sine bench, first integrator extracted, other blocks schematic) read 73.83, 74.01, 73.88 and 71.94 dB at the four corners, so no systematic loss from the trim DAC was found. The two device-voltage rows are missed as well: nodes lifted past a rail by clock edges in the boosted drivers and level decode of ktm_clocks, in OTA2's refresh-select latch and in OTA2's clamp enable gate, each with its figure and cause in the list. This release moved the trim units to refn and tap 1 through NMOS switches, which brought the settle bench with the real trim DAC from 76.0 to 29.54 ns at ss_cold. The release before it met the C21 branch gain at ff_hot (every ratio capacitor of the second integrator now has one perimeter-to-area ratio), OTA2's input common mode during start-up (OTA1's tail gate no longer lags the bias), the overload recovery at ss_hot (the clamp enable is released in phase 1 only), the trim span on the extracted first integrator (5.0 fF trim halves) and the quantizer mismatch rows (a static preamplifier ahead of each latch).

## Getting started

The project needs ngspice (45 is used here), Magic, Netgen and KLayout for the drawn first integrator, Python 3 with numpy, matplotlib and pytest (installed by the make targets from `requirements.txt`), the SKY130 PDK at `$PDK_ROOT/sky130A`, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

On a fresh machine, from the top of a clone:

```
make sine          # main job: the whole circuit at tt, prints SNDR, HD2, HD3, the ideal loop's SNDR and power, writes doc/plots/sine_spectrum_tt.png
make test          # the tests of the project's own measurement code
```

`make signoff` runs `signoff run signoff/modulator.toml` whole, and `.ci/run` does what CI does: installs what is missing, runs `make test`, builds the layout, then runs `signoff run` on every configuration in `signoff/` side by side and prints `signoff/pending`. `make crossings` runs each block's shortest bench at the crossing corners (outside CI, results in `doc/crossings.rst`), and `make cycle-time` times one whole-circuit cycle at tt and at ss_cold.

## The sine bench

The sine bench runs two records of 1024 samples side by side, each after 32 settling cycles and with its own start phase and noise seed. The transient input carries the circuit's own in-band noise: a seeded Gaussian source, held for each cycle, whose in-band rms is the `.noise` estimate of the first integrator at that corner (28 to 38 uVrms), run in the same bench. It dithers the quantizer as the silicon's own noise does, which ngspice's devices do not do in a transient. The SNDR comes from a low-pass filter, a least-squares fit of DC, the tone and its second and third harmonics, and the in-band energy of the residual, pooled over both records. On the ideal difference-equation loop with the same stimulus, noise and records its standard deviation is 1.40 dB over 256 phases and seeds, and it reads 1.3 dB below a 65,536-sample run, so the post prints the ideal loop's mean beside the transistor figure and the loss of the circuit is their difference.

## Run time

The CI run in a clean clone that made the table above (commit cd0d696) took 1,610 s (27 minutes) of wall time on this machine's eight cores, with nothing else running. `make test` and the layout build took about 1 minute before the sign-off runs began. The drawn first integrator's own configuration ran beside the modulator on the core left over. Every transient deck solves with KLU, and the whole-circuit decks whose figures do not rest on a millivolt of V1 take a 4 ns step.

The wall minutes of each bench in that run are listed below, read from the first deck and the last-written file of its run folders in `build/signoff/modulator/spec`. The modulator ran seven jobs at a time, and each sine job runs its two records side by side, so the figures are those of a loaded machine and their sum is not CPU time.

| Bench | Runs | Minutes from the start of sign-off, first start to last end | Longest run, min | Sum of runs, min | Time-out, min |
|---|---|---|---|---|---|
| loop1 | 4 | 0.0 to 0.6 | 0.4 | 1.3 | 30 |
| settle | 4 | 0.0 to 3.1 | 3.1 | 12.3 | 45 |
| levels | 4 | 0.4 to 6.5 | 3.5 | 11.9 | 45 |
| trim | 20 | 3.0 to 4.9 | 0.6 | 8.5 | 20 |
| sine | 4 | 4.3 to 25.6 | 21.3 | 80.2 | 110 |
| loop2 | 4 | 4.7 to 8.0 | 1.6 | 5.6 | 30 |
| startup | 4 | 6.5 to 10.8 | 2.5 | 9.1 | 20 |
| noise | 4 | 9.6 to 9.6 | 0.0 | 0.1 | 30 |
| branches | 4 | 9.6 to 12.2 | 1.5 | 5.4 | 30 |
| stress | 4 | 12.0 to 13.8 | 1.1 | 3.6 | 15 |
| overload | 4 | 13.1 to 19.3 | 3.5 | 12.7 | 30 |
| switches | 4 | 16.6 to 17.6 | 0.4 | 1.5 | 30 |
| trimspan | 1 | 17.3 to 19.6 | 2.3 | 2.3 | 30 |
| quantizer_mc | 20 | 17.6 to 20.5 | 0.3 | 4.5 | 30 |

The settle bench runs three trim codes with held phases. Every run stayed below a third of its time-out. The sine records set the wall time. Two records of 1,024 samples at each corner are the least that keeps the spread of the SNDR estimate within 1.5 dB, and they are about 8,450 whole-circuit cycles. Here the eight records ran side by side from about 4 minutes in and took 21 minutes. The CI run on commit f71ffd6, with the trim switches still at taps 7 and 8, took 76 minutes, with 60 to 63 minutes for the sine records. The loop1 bench, whose circuit did not change between the two, also ran about 2.5 times faster here, so how much of the difference the trim DAC makes was not separated. On the 32-cycle deck at tt, with other runs sharing the machine, Gear integration took 198 time points a cycle against 139 for the trapezoidal rule, and 4.9 s a cycle against 3.1 s, so it was not taken.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the top `ktm_modulator` |
| `layout/` | the Magic script that draws ktm_integrator1 |
| `benches/` | ngspice testbenches, one a row group, and the crossing-corner configuration |
| `scripts/` | measurement code (sine fit, windowed level, start-up, device voltages) and the command benches |
| `tests/` | tests of the measurement code; `tests/faults/` holds planted faults |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `doc/` | datasheet, design review findings, crossing corners, design notes, plots |
