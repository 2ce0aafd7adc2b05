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
 refp, refn ──► ktm_trim_dac: 15-segment divider (taps 7, 8, 12, 13) and 32 trim unit pairs on the Cs top plates
 ibias      ──► ktm_bias: 10 uA mirrored to both OTAs
```

## Results

The table gives every figure of the sign-off run in CI (`.ci/run` in a clean clone with an empty HOME, on commit 2fe52e4), except the settling row, which comes from `signoff sim signoff/modulator.toml settle` on commit 40470fd, after OTA1's load reference was raised to meet it on the extracted layout (`doc/notes/ktm_integrator1-settling-extracted.md`). The first integrator is its extracted layout (capacitance only) wherever a bench instantiates the whole cell, which is every bench but loop1 and noise, and every other block is its schematic with junction areas and estimated wire loads. The sine runs carry a seeded input noise sized from `.noise`, and the noise figure is an estimate from `.noise`. Nothing comes from the model yet.

| Figure (bench) | Bar | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SNDR, -3 dBFS, 2 x 1024 samples with input noise, dB (sine) | 72 at tt, 70 elsewhere | 75.52 | 57.16 | 73.84 | 67.19 |
| Ideal loop on the same stimulus, noise and records, dB (sine) | | 73.43 | 74.23 | 73.46 | 73.04 |
| HD2, dBc (sine) | | -97.7 | -68.7 | -78.5 | -79.6 |
| HD3, dBc (sine) | | -83.6 | -61.6 | -79.1 | -71.3 |
| Input noise of the run, uVrms, estimate from .noise (sine) | | 32.1 | 28.0 | 33.3 | 37.8 |
| Power, mW (sine) | at most 2.2 at tt | 0.930 | 0.785 | 0.847 | 1.122 |
| First-integrator settling to 0.1% after a 0.6 V step, ns (settle, extracted) | at most 30 | 22.87 | 26.82 | 29.14 | 23.73 |
| OTA1 phase margin, deg (loop1, schematic of OTA1) | at least 60 | 71.2 | 67.5 | 70.9 | 70.1 |
| OTA1 common-mode margin, deg (loop1) | at least 45 | 76.8 | 80.7 | 77.4 | 78.2 |
| OTA2 phase margin, deg (loop2) | at least 60 | 70.8 | 64.8 | 74.6 | 76.8 |
| OTA2 common-mode margin, deg (loop2) | at least 45 | 94.3 | 94.0 | 92.2 | 92.7 |
| OTA2 loop gain in phase 1 with its clamp, dB (loop2) | at least 45 | 61.9 | 64.3 | 51.9 | 48.9 |
| C21 branch gain, V1 at +0.3 V (branches) | 0.99 to 1.01 | 0.9974 | 1.0034 | 0.9965 | 0.9875 |
| C21 branch gain, V1 at -0.3 V (branches) | 0.99 to 1.01 | 0.9974 | 1.0047 | 0.9963 | 0.9905 |
| Second-integrator branches with a wrong sign (branches) | 0 | 0 | 0 | 0 | 0 |
| V2 while overdriven, mV (branches) | at most 320 | 296 | 314 | 279 | 292 |
| Start-up from the supply ramp, cycles (startup) | at most 64 | 19 | 22 | 19 | 23 |
| Invalid thermometer codes after start-up (startup) | 0 | 0 | 0 | 0 | 0 |
| OTA2 input common mode from cycle 16, lowest, mV (startup) | at least 930 | 993 | 993 | 991 | 998 |
| OTA2 input common mode from cycle 16, highest, mV (startup) | at most 1030 | 1122 | 1145 | 1116 | 1117 |
| Level error at 0 V, code 32 held from tt, mV (levels) | at most 1 | 0.043 | 0.053 | 0.025 | 0.047 |
| Level error at +0.3 V, mV (levels) | at most 1 | 0.058 | 0.110 | 0.055 | 0.038 |
| V2 with the input at full scale, mV (overload) | at most 320 | 227 | 258 | 259 | 232 |
| Cycles to read +0.3 V after full scale (overload) | at most 8 | 1 | 1 | 1 | 1 |
| Bootstrapped switch resistance, ohm (switches) | at most 200 | 92 | 99 | 151 | 106 |
| Largest terminal voltage of any MOS device, V (stress) | 1.95, 1.98 at ff_hot | 2.06 | 1.92 | 1.94 | 2.24 |
| In-band input noise, uVrms, estimate from .noise (noise, stretch) | at most 40 | 32.1 | 28.0 | 33.3 | 37.8 |
| Offset before trim over 20 seeds, mV (trim, stretch) | 3 sigma within 12 | mean -0.22, sigma 0.78, -1.51 to +1.21 | | | |
| Trim span, code 0 against 32, mV (trimspan) | 11.7 to 12.9 | 11.50 | | | |
| Trim span, code 32 against 63, mV (trimspan) | 11.3 to 12.5 | 11.21 | | | |
| Upper quantizer trip point over 20 seeds, mV (quantizer_mc) | mean 38 to 42, 3 sigma within 30 to 50 | mean 34.96, sigma 20.6 | | | |
| Lower quantizer trip point over 20 seeds, mV (quantizer_mc) | mean -42 to -38, 3 sigma within -50 to -30 | mean -40.14, sigma 16.9 | | | |
| SNDR from the model, dB | at least 74 | open: no model yet | | | |

The drawn first integrator (`signoff run signoff/ktm_integrator1.toml`, same CI run) has no DRC error in the kit's KLayout deck or in Magic's full rules, matches its schematic in Netgen, covers 36,743 um² and catches the planted fault `pair_gates_crossed` by LVS. With OTA1's raised load reference, `signoff run signoff/ktm_integrator1.toml` in a clean clone of commit a537599 ends SIGNOFF PASS, its settling row at 29.1 ns or less at every corner on the extracted layout. Its layout is in `doc/plots/ktm_integrator1_layout.png`.

![layout](doc/plots/ktm_integrator1_layout.png)

The spectrum of the tt sine records of the same CI run is in `doc/plots/sine_spectrum_tt.png` (first integrator extracted, other blocks schematic, mean of the two records' 4-term Blackman-Harris spectra, made by `scripts/plot_spectrum.py`).

![spectrum](doc/plots/sine_spectrum_tt.png)

## Open items

Every row, cell and fault of the specification that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list. The main ones are the real-number SystemVerilog model (the `sndr`, `agree_*` and `residual_offset` rows wait for it) and the trim search logic with its flow. Of the transistor rows, the whole-circuit SNDR misses at ss_cold (57.2 dB, HD3 -61.6 dBc) and at ff_hot (67.2 dB, HD3 -71.3 dBc) against 70, with the cause not separated yet, and the C21 branch gain at ff_hot, OTA2's input common mode during start-up, the device-voltage rows, the trim span on the extracted first integrator and three of the four quantizer mismatch rows are missed, each with its figure and cause in the list. The phase-margin bench still runs on OTA1's schematic subcircuits, because it breaks the loop inside the cell.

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

The CI run in a clean clone that made the table above took 6,580 s (110 minutes) of wall time on this machine's eight cores, against 60 minutes asked for and 120 at which CI does not land. Helper simulations shared the machine for its first 50 minutes. The four sine benches alone ran from minute 27 to minute 111, eight records side by side, each taking about 67 minutes of CPU for its 1,088 cycles (3.7 s a cycle with eight runs sharing the cores, against 1.5 s a cycle at tt when one run has the machine). `make cycle-time` gave 5.24 s of CPU a cycle at tt and 7.30 s at ss_cold with about twelve runs sharing the cores. Every transient deck solves with KLU, and the whole-circuit decks whose figures do not rest on a millivolt of V1 take a 4 ns step, which the tool notes measured on the 32-cycle deck with the same decisions in every cycle.

The minutes of each bench in that run are listed below. They are run minutes, the wall time of each run from its first to its last file, summed over corners and samples, because ngspice printed no CPU time in these decks. CPU time is lower wherever runs shared cores. The sine figure counts each corner once, although it runs two records side by side, and each record used about 67 minutes of CPU.

| Bench | Runs | Run minutes |
|---|---|---|
| sine | 4 | 303.5 |
| levels | 4 | 93.4 |
| trim | 20 | 63.7 |
| overload | 4 | 46.6 |
| settle | 4 | 43.3 |
| startup | 4 | 41.8 |
| branches | 4 | 14.8 |
| stress | 4 | 13.2 |
| loop2 | 4 | 12.0 |
| trimspan | 1 | 10.5 |
| loop1 | 4 | 9.2 |
| quantizer_mc | 20 | 6.6 |
| switches | 4 | 4.4 |
| noise | 4 | 0.1 |

Two records of 1,024 samples at each corner are the least that keeps the spread of the SNDR estimate within 1.5 dB, and they alone are about 8,700 whole-circuit cycles, which this machine runs at about 2.3 cycles a second with every core busy. CI cannot reach 60 minutes without a cheaper whole-circuit cycle or fewer sine corners.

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
