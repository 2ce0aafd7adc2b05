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

## 3. Clamp gates

The clamp gates (ga, gb) connect only to capacitors and to switches, so in a static operating point the PMOS switches pull them up to about 1.7 V at tt. The clamps then conduct hard and the first run of the testbench with the new clamp gave a loop gain of 2.1 dB at tt. The helper subcircuit now brings the clamp gates out, and the testbench holds each through 1 Gohm at its output plus the tie voltage measured at the end of the 12-cycle transient run (tie_mv). The loop gain then includes the clamp load at V2 = 0.
