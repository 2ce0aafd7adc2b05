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

RESULTS_TABLE

## Getting started

The project needs ngspice (45 is used here), Python 3 with numpy, matplotlib and pytest (installed by the make targets from `requirements.txt`), the SKY130 PDK at `$PDK_ROOT/sky130A`, and the sign-off command `signoff`. `signoff` is the project's sign-off: only a run whose last line reads `SIGNOFF PASS` is signed off, and `SIGNOFF OPEN` means that everything that failed is on the list in `signoff/pending`.

On a fresh machine, from the top of a clone:

```
make sine     # main job: the whole circuit on transistors at tt, prints SNDR and power, writes doc/plots/sine_spectrum_tt.png
make test     # the tests of the project's own measurement code
```

`make signoff` runs `signoff run signoff/modulator.toml` whole, and `.ci/run` does what CI does: installs what is missing, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block, with the top `ktm_modulator` |
| `benches/` | ngspice testbenches, one a row group |
| `scripts/` | measurement code (spectrum, windowed level, start-up) and the command benches |
| `tests/` | tests of the measurement code; `tests/faults/` holds planted faults |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review findings, design notes, plots |
