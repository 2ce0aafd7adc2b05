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

## 4. Time step at ss_hot

For one release the clamp and detector gates were held by one form, plain sources in series with the outputs. In the clean-clone sign-off run of the next release the second transient of the testbench (the one after the clock levels are set) stopped at ss_hot with "Timestep too small" at 662 ns, trouble with node vss, so the three loop2 rows gave no value there. Gear integration for the transients ran through at ss_hot and tt but stopped at ff_hot (154 ns, trouble with the branch of a clock source). The clamp holds therefore went back to behavioural sources, with the detector holds still plain, which ran through at every corner. At ss_hot and tt the plain form with Gear and the mixed form read the same rows within 0.03 dB and 0.01 degree. The two forms can give different phase-1 gains at ff_hot (see the note on the limit detector), so the mixed form's figure there should be read with that note.

The figures of the testbench as kept are listed below (`signoff sim` of `loop2`, one corner a run, on the cells of this release).

| Corner | gain_phase1_db | pm_deg (worse phase) | cm_pm_deg (worse phase) |
|---|---|---|---|
| tt | 60.26 | 76.61 | 92.81 |
| ss_cold | 63.91 | 72.78 | 91.94 |
| ss_hot | 55.84 | 81.16 | 93.01 |
| ff_hot | 58.20 | 80.87 | 93.06 |
