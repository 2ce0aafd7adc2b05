# ktm_integrator1: input pair and loads out of saturation

## 1. Symptom

The first sizing of OTA1 gave 51.5 dB of DC gain at tt in the loop1 bench, against the 60 dB aimed for at every corner. Its operating point had the input pair at 0.13 V drain-source voltage with 0.14 V saturation voltage, and the PMOS loads at 0.15 V with 0.15 V saturation voltage. Both were at the edge of triode, and their output conductance (225 uS and 124 uS) set the gain.

That sizing had a 40/1 input pair at 100 uA a side, the NMOS cascode gates tied straight to refp, and a 3/1 PMOS diode for the PMOS cascode bias.

## 2. Cause

With the cascode gate on refp (1.1 V), the drain of the input pair sits one cascode Vgs below it, about 0.34 V. The tail node sits one input Vgs below vcm, about 0.22 V, so the pair kept only 0.12 V. A wider cascode did not help, because its source is higher than that of the pair and body effect raises its threshold by about as much as the extra width saves.

The PMOS cascode bias diode ran too close to the density of the cascode, so the cascode source sat only 0.15 V below vdd.

## 3. Fix

The NMOS cascode gate is now refp plus 0.15 V, made by 10 uA from a PMOS mirror through a 15 kohm res_high_po into refp. It follows vcm, since both come from the same divider, so the pair keeps 0.22 to 0.27 V at every corner. The PMOS cascode bias diode went from 3/1 to 1.3/1, which leaves 0.2 to 0.3 V across the loads. The pair went to 60/1 at 115 uA a side for a lower saturation voltage and more gm.

After the change the loop1 bench gives 66 to 71 dB of DC gain over the four corners.
