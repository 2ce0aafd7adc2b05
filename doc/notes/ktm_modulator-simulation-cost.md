# Whole-circuit simulation cost

## Failure

The clean-clone CI run took 110 minutes against the 60 asked for. The eight sine records alone are about 8,700 whole-circuit cycles, and one cycle cost 3.2 s of CPU at tt on a quiet machine and 3.3 s with eight runs sharing the cores, once the first integrator was simulated from its layout.

## Cause

Magic writes every finger of a multi-finger device as its own instance. The extracted first integrator held 157 MOS instances against 33 on its schematic, so the whole circuit went from about 250 to about 370 devices. Each cycle takes about 140 time points with 4 to 5 Newton iterations each, and device evaluation is about three quarters of the CPU.

The benches also spent cycles waiting. The settle bench ran 10 cycles before its first step, the offset bench 32 before its window, because the operating point leaves OTA1's common-mode feedback gate near 0 V and OTA1 needs 20 to 27 cycles to leave the rail. The levels bench waited 48 cycles between its windows, and each sine record 64.

## Fix

The modulator configuration simulates the project's own extraction (`make extracted`): Magic's C-only netlist with the fingers of each device merged into one instance. Fingers that share gate, bulk, drain and source nets, length and width become one instance with `m` and `mult` set to their count, and the junction areas and perimeters of each node are summed and shared out equally. `mult` keeps the kit's mismatch draw scaled to the whole device. Every capacitance is kept, and signoff matches the netlist to the schematic and compares its capacitance with Magic's before it is simulated. The analog configuration of the first integrator still simulates Magic's netlist as it is.

Checks on the 32-cycle deck at tt with six runs sharing the machine:

| Netlist | Iterations | CPU, s | Largest change of V1 and V2 |
|---|---|---|---|
| Magic, fingers apart | 22,638 | 92 to 110 | reference |
| fingers merged by `nf` and total width | 22,857 | 77 to 84 | 0.09 mV steady offset of V1 |
| fingers merged by `m` and `mult` (kept) | 22,635 | 67, against 92 beside it | 1 uV and 22 uV |

A single PMOS of 20 fingers gave the same drain current as 20 separate instances to seven digits with `m=20 mult=20`, and 0.86% relative spread over 40 mismatch seeds against 0.89% for the separate fingers. `m=20` alone gave 3.6%, because the kit then draws the mismatch of one finger for all of them.

The settle bench now steps V1 from cycle 4, the offset bench starts its operating point with the summing nodes, V1 and the CMFB gate at their working levels, the levels bench waits 16 cycles after its input step, and each sine record settles for 32 cycles, after the 19 to 23 that the start-up bench reads.

Looser tolerances were tried and not taken. reltol 2e-3 cut the iterations by 23% but changed the first decisions of the deck, so it could not be compared cycle by cycle. An 8 ns maximum step saved 4% of the time points and no CPU. `bypass=1` saved about 7% and moved V1 steadily, by 1 mV over 20 cycles.

The levels and offset decks had kept a 2 ns step because their figures rest on a fraction of a millivolt of V1. At tt the levels bench read 0.0441 and 0.0548 mV of error with a 2 ns step and 0.0443 and 0.0547 mV with 4 ns, with the same typical offset of -0.0229 mV, so both now take 4 ns.

The offset deck with its working-level start read the trim span at tt as 11.588 and 11.258 mV over cycles 16 to 32, and 11.604 and 11.273 mV over cycles 8 to 24. Started from its operating point, as before, it read 11.508 and 11.213 mV over cycles 32 to 48 and 11.520 and 11.195 mV over cycles 48 to 64, so that start still drifts by about 0.05 mV over 16 cycles. The window runs over cycles 16 to 32.
