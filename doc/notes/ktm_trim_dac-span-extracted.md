# ktm_trim_dac: trim span on the extracted first integrator

## Failure

With the first integrator simulated from its extracted layout, the trim-span bench read 11.50 mV from code 0 to code 32 (11.7 to 12.9 mV) and 11.21 mV from code 32 to code 63 (11.3 to 12.5 mV) at tt in the sign-off run in a clean clone. The same bench on the schematic read 12.13 and 11.89 mV.

## Cause

Magic extracts about 12.3 fF between the plates of each 250 fF MIM unit on top of the device's own capacitance, so Cs grows by about 5% on each side. The trim charge is fixed by the unit halves and the 40 mV tap step, so each step referred to the input shrinks by the same 5%. The Cs to Cf1 ratio does not move, because both are built from the same unit.

## Fix

One cap_mim_m3_1 unit of 11.03 um drawn alone by the kit's generator and extracted by Magic carries 11.4 fF between its plates beside the device, so the extra capacitance comes with the kit's own cell and not with the routing of the array. Whether the kit's MIM model already holds that capacitance was not settled here, so the halves are sized for the span to fall inside both rows with either reading of Cs. They grow from 4.8 to 5.0 fF (w = l = 1.43 um, 4% larger).

The trim-span testbench (`signoff sim` of `trimspan` at tt) then read the spans below.

| First integrator | span_low_mv (11.7 to 12.9) | span_high_mv (11.3 to 12.5) |
|---|---|---|
| Extracted, as signed off | 12.164 | 11.678 |
| Schematic | 12.712 | 12.279 |
