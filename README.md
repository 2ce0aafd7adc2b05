# KTM telemetry modulator

The KTM telemetry modulator is a hard macro on SKY130 for the telemetry channel of a multi-rail PMIC. It is a second-order, discrete-time, low-distortion delta-sigma modulator with a 3-level quantizer, clocked at 12.8 MHz for a 100 kHz band (OSR 64), with a 6-bit offset trim. One delay of the loop sits in the feedback path (shifted loop delay), so the second integrator also forms the feed-forward sum, no active adder is needed, and the quantizer has a whole phase to decide.

```
 inp, inn ──► ktm_bootstrap ──Cs──► ktm_integrator1 ──C21──► ktm_integrator2 ──► ktm_quantizer ──► bit_hi, bit_lo
                  │                 (telescopic OTA1,        (folded OTA2, sums     (two StrongARM,       │
                  │                  a = 1/2)                 C21, Cff and Cd2)      +/-40 mV)            │
                  └──────────────Cff────────────────────────────────►▲                                    │
                                      ▲ DAC on Cs         DAC on Cd2 ▲                                    │
                                      └─────────────── V(k), held through the next phase 2 ◄──────────────┘

 phi1, phi2 ──► ktm_clocks: phases, 0.5 ns delayed copies, DAC selects, gate drivers boosted over refn and refp
 refp, refn ──► ktm_trim_dac: 15-segment divider (taps 7, 8, 12, 13) and 32 trim unit pairs on the Cs top plates
 ibias      ──► ktm_bias: 10 uA mirrored to both OTAs
```

## Results

The table gives every figure of the last full sign-off run (`signoff run signoff/modulator.toml` through `.ci/run` in a clean clone, on commit 745168c, whose circuits and benches are those of this release; later commits changed only the pending list and the documents), on the schematic with junction areas and estimated wire loads. No block is drawn yet, so nothing here comes from an extracted layout, and the model rows are open.

| Figure (bench) | Bar | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| SNDR, -3 dBFS sine, 2048 samples, dB (sine) | 72 at tt, 70 elsewhere | 72.99 | 65.94 | 64.57 | 74.96 |
| Power, mW (sine) | at most 2.2 at tt | 0.894 | | | |
| First-integrator settling to 0.1%, ns (settle) | at most 30 | 15.4 | 17.8 | 22.6 | 15.4 |
| OTA1 phase margin, deg (loop1) | at least 60 | 72.0 | 72.9 | 73.7 | 71.1 |
| OTA1 common-mode margin, deg (loop1) | at least 45 | 78.8 | 77.6 | 77.9 | 80.1 |
| OTA2 phase margin, deg (loop2) | at least 60 | 74.8 | 73.4 | 78.7 | 78.2 |
| OTA2 common-mode margin, deg (loop2) | at least 45 | 92.1 | 94.0 | 91.3 | 91.1 |
| Start-up from the supply ramp, cycles (startup) | at most 64 | 27 | 20 | 25 | 27 |
| Level error at 0 V, code 32 held from tt, mV (levels) | at most 1 | 0.014 | 0.358 | 0.031 | 0.009 |
| Level error at +0.3 V, mV (levels) | at most 1 | 0.057 | 0.136 | 0.053 | 0.030 |
| In-band input noise, uVrms, estimate from .noise (noise, stretch) | at most 40 | 32.2 | 28.1 | 33.5 | 37.9 |
| Offset before trim over 20 seeds, mV (trim, stretch) | 3 sigma within 12 | -1.89 to +1.98, mean 0.14 | | | |
| Second-integrator branches with a wrong sign (branches) | 0 | 0 | 0 | 0 | 0 |
| V2 while overdriven, mV (branches) | at most 320 | 315 | 316 | 306 | 313 |
| OTA2 input common mode, mV (loop2) | 930 to 1030 | 987 | 979 | 972 | 972 |
| V2 with the input at full scale, mV (overload) | at most 320 | 267 | 185 | 262 | 259 |
| Cycles to read +0.3 V after full scale (overload) | at most 8 | 12 | 28 | 14 | 11 |
| Bootstrapped switch resistance, ohm (switches) | at most 200 | 92 | 99 | 151 | 106 |
| Trim span, code 0 against 32, mV (trimspan) | 11.7 to 12.9 | 12.18 | | | |
| Trim span, code 32 against 63, mV (trimspan) | 11.3 to 12.5 | 11.90 | | | |
| SNDR from the model, dB | at least 74 | open: no model yet | | | |

The spectrum of the tt sine run, from the same sign-off run, is in `doc/plots/sine_spectrum_tt.png` (schematic, 2048 samples, 4-term Blackman-Harris window).

![spectrum](doc/plots/sine_spectrum_tt.png)

## Open items

Every row, cell and fault of the specification that is not met or not built yet stands in `signoff/pending` with its reason, and CI prints that list. The main ones are the real-number SystemVerilog model (the `sndr`, `sndr_room`, `agree_*` and `residual_offset` rows wait for it), the trim search logic with its flow, and the layout of the first integrator. The whole-circuit SNDR misses its 70 dB row at both slow corners (64.6 dB at ss_hot, 65.9 dB at ss_cold), and the overload recovery misses its own 8-cycle row (11 to 28 cycles). Both are listed too.

## Getting started

The project needs ngspice (45 is used here), Python 3 with numpy, matplotlib and pytest (installed by the make targets from `requirements.txt`), the SKY130 PDK at `$PDK_ROOT/sky130A`, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

On a fresh machine, from the top of a clone:

```
make sine     # main job: the whole circuit on transistors at tt, prints SNDR and power, writes doc/plots/sine_spectrum_tt.png
make test     # the tests of the project's own measurement code
```

`make signoff` runs `signoff run signoff/modulator.toml` whole, and `.ci/run` does what CI does: installs what is missing, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Run time

A whole-circuit cycle costs 2.27 s of CPU at ss_cold (`make cycle-time`, run while six other simulations shared the eight cores), so the 2112-cycle sine run takes up to about 80 minutes at one corner. The whole-circuit decks therefore run at a relative tolerance of 1e-3, against 1e-4 for the block benches, and `signoff run` runs the four corners side by side. The last full CI run in a clean clone took 5,542 s (92 minutes) on this machine's eight cores.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the top `ktm_modulator` |
| `benches/` | ngspice testbenches, one a row group |
| `scripts/` | measurement code (spectrum, windowed level, start-up) and the command benches |
| `tests/` | tests of the measurement code; `tests/faults/` holds planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review findings, design notes, plots |
