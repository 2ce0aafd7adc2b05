# ktm_modulator: SNDR below 70 dB at ss_hot

## Failure

The whole-circuit sine run read 64.6 dB at ss_hot and 65.9 dB at ss_cold against 70 dB in the first sign-off run, while tt read 73.0 dB and ff_hot 75.0 dB. A rerun with KLU and a 4 ns step read 72.7 dB at ss_cold, within the scatter of the old estimate, and 66.6 dB at ss_hot with the third harmonic at -67.4 dBc.

## Runs that separate the candidates

Four copies of the first circuit ran the same 1472-cycle noiseless sine at ss_hot side by side, each with one candidate changed, and the last 1408 samples were read with the sine-fit estimate of the sine bench (schematic, build/me/diag of the working tree, not kept).

| Copy | Change | SNDR (dB) | HD2 (dBc) | HD3 (dBc) |
|---|---|---|---|---|
| base | none | 67.8 | -78.8 | -72.3 |
| noclamp | both V2 clamps removed | 71.3 | -83.8 | -73.3 |
| ota1x2 | OTA1 load and tail currents doubled | 66.0 | -78.7 | -66.5 |
| boost | mid-rail switch drivers referenced to refp, so every vcm switch gets VDD + 0.12 V of drive | 68.2 | -88.9 | -68.6 |

## Cause

The V2 clamps are the largest single loss. Removing them gains 3.5 dB at almost the same HD3, so the loss is in-band quantization noise that the leaky second integrator no longer shapes, which matches the gain of 30 to 42 that OTA2 keeps with its clamps at 125 C. Stronger mid-rail switches change little (+0.4 dB), so the switches of finding A2 do not limit the SNDR at this corner. More OTA1 current makes the third harmonic 6 dB worse, because its larger saturation voltages take output range from the telescopic stage at 1.62 V, where V1 reaches 0.51 V. The first integrator's step is therefore limited by output range, not by slewing.

## Fix

The clamp must stop loading OTA2 below its limit, as the review's finding A8 asks, and OTA1 must keep its current. The second-integrator transmission gates and the C21 common-mode reset are in place for findings A1 and A2.

## Result and new misses

In the sign-off run in a clean clone, with the enabled clamp, the transmission gates, the C21 reset and the sorted quantizer outputs, the sine bench (two records of 1024 samples with input noise) read 75.5 dB at tt and 73.8 dB at ss_hot, with HD3 at -83.6 and -79.1 dBc, so the ss_hot miss is mended. It read 57.2 dB at ss_cold (HD2 -68.7, HD3 -61.6 dBc) and 67.2 dB at ff_hot (HD3 -71.3 dBc), against an ideal loop of 74.2 and 73.0 dB on the same stimulus. The levels, start-up and overload benches pass at both corners, so the loop runs and the loss is a large-signal distortion. The ss_cold and ff_hot sines were not run between the changes, so the change that causes it is not known. The next runs are the same sine at ss_cold with each of the three changes undone in turn.

## Later runs

With OTA1's load reference raised to 11.25 uA and the extracted first integrator, the ss_cold sine read 68.8 dB (HD3 -72.5 dBc). Its two records read 66.5 and 74.2 dB, and a 64-cycle lead-in gave 68.7 dB, so the loss came in events and not from the start of the record. After the limit detector of OTA2 was changed so that it no longer trips inside the signal range, the same bench read 71.1 dB at ss_cold and 72.1 dB at ff_hot, and the clean-clone sign-off run read 74.2 dB at tt and 75.3 dB at ss_hot, so the row is met at every corner. The note on the limit detector tripping inside the signal range gives the cause at ff_hot.
