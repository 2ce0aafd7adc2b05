# ktm_integrator2: operating point of the loop2 testbench

## 1. Method

The summing nodes and the common-mode gate of OTA2 connect only to capacitors, so the AC runs need a held operating point. Each summing node is tied to its output through 1 Gohm, and the common-mode gate is driven through 1 Gohm from a source that sets the steady state of the switched-capacitor loop (vbn plus the output common mode less vcm). The loops are opened with a series voltage probe and a shunt current probe at the OTA inputs and at the common-mode gate, and the two runs are combined by the double-injection formula.

## 2. Failures met

Two earlier ways of holding the operating point failed as listed below.

| Version | Result | Cause |
|---|---|---|
| 1e9 H inductors as holds | transient stopped with a time step below 1e-21 s | the inductor on the common-mode gate and the servo source made a stiff loop, and the inductors on the summing nodes stalled the run at ss_cold |
| Common-mode gate held at the mean level of a transient run | loop gain 18 to 26 dB at 125 C | a few mV of error on the gate moved the output common mode to 1.26 V, where the PMOS cascodes leave saturation |

The servo through 1 Gohm replaced both. It is open above 1 kHz and over the 12-cycle transient run that gives vin_cm_mv and ota_ua.
