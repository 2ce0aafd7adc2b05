# ktm_integrator1: loop and noise bench problems

## 1. Operating point lost in the loop bench

The loop1 and noise benches set the DC point of the floating nodes (summing nodes and the CMFB node) with servos through 1 TH inductors. With a common-mode servo gain of 1000 the operating point failed and every node came back as NaN. A gain of 30 converges at all four corners and still holds the output common mode within 2 mV of vcm. The inductors are open at every analysis frequency, so the servo gain does not enter the measured loop gains.

## 2. Helper subcircuits missing from the run

The loop1 and noise benches instantiate only the two helper subcircuits of the cell (ktm_integrator1_network and ktm_integrator1_ota), so that the loop can be broken at the OTA inputs and at the tail gate. signoff includes a leaf cell only when the deck uses it by name, so the first runs stopped with "unknown subckt". Both benches now include the cell file from $ROOT.

## 3. No measure on a noise analysis

ngspice refuses `meas` after `.noise` ("measure limited to tran, dc, sp, or ac analysis"). The noise bench integrates the spectrum with the trapezoidal rule on the vectors of the noise plot. A 1 kohm and 1 nF RC checked the sum against kT/C within 0.3%.

## 4. No noise data with a save list

With `.save v(cs1) v(qf2)` in the noise bench, ngspice stopped with "no data saved for Noise analysis". The noise bench therefore has no save list. Its analyses write only the noise spectra and the operating point.
