==========================================
Telemetry modulator design review findings
==========================================

1. Findings on the architecture
===============================

The architecture (*Telemetry Modulator Architecture*) was reviewed before any
circuit was designed, by working concrete cases through it by hand and in
difference-equation runs of the loop. The table below lists each fault that
was shown with a failing case, how the architecture was changed, and the run
that now covers it. A second reading of the architecture added the cases R13
and R14.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every branch of the second integrator is reset in phase 1 and
       connected in phase 2, so it inverts. Wired as first drawn, +0.1 V at
       the input gave -26.7 mV on V2 and a loop pole at 3.41.
     - serious
     - C21 and Cff are crossed, Cd2 and Cs are straight.
     - ``branches`` bench (``sign_errors`` must be 0 at every corner) and the
       ``sine`` bench; the planted fault ``cd2_leads_crossed``.
   * - R2
     - 20 uA of divider current through a 50 ohm reference pin put +0.3 V
       1.0 to 1.1 mV high.
     - serious
     - References are driven through 5 ohm (a buffered reference) and the
       model takes the reference levels from the block benches.
     - ``levels`` bench (``dc_high``) at every corner.
   * - R3
     - A positive-side trim plate rising in phase 2 subtracts, so a search
       written to the opposite sign ended at code 0 with 15.3 mV left.
     - serious
     - A code above 32 subtracts (code - 32) x 0.384 mV. The search keeps a
       bit while the accumulated sum is positive.
     - ``trimspan`` bench: offsets at codes 0, 32 and 63 fall in that order.
   * - R4
     - Branches reset to VCM2 on both plates left OTA2's input near 0.85 V
       whatever VCM2 was.
     - minor
     - Left plates are shorted across the pair (each to its own source's
       common mode), right plates go to VCM2.
     - ``loop2`` bench prints the OTA2 input common mode (``vin_cm_mv``) at
       every corner, ss_cold included.
   * - R5
     - At ss, 1.62 V and -40 C a transmission gate of 2 um devices measures
       93 kohm at 0.8 V and 630 kohm at 0.9 V, so switches on nodes between
       0.7 and 1.05 V stall.
     - serious
     - Input and Cff switches are bootstrapped. Switches on fixed nodes
       between 0.6 and 1.2 V are NMOS with boosted gates. VCM1 is tap 12
       (0.98 V).
     - ``switches`` bench (resistance of each switch family), ``settle``,
       ``startup`` and ``sine`` at ss_cold.
   * - R6
     - With one side of the trim array switching, half of the trim charge was
       common mode and the span shrank to +10.4 and -10.7 mV.
     - serious
     - Each unit is a pair of 4.8 fF halves stepping in opposite directions,
       with every top plate on the Cs top plates.
     - ``trimspan`` bench (span of each half against 12.3 and 11.9 mV),
       ``trim`` bench (``offset_spread``).
   * - R7
     - Trim plates returning on the comparators' edge moved tap 7 by 18 to
       34 mV at large codes and cost 4 to 7 dB of SQNR.
     - serious
     - Taps 7, 8 and VCM are decoupled, and the trim plates return on the
       delayed phase 1, after the comparators fire. The quantizer thresholds
       were later moved to taps 12 and 13, away from the taps that the trim
       plates load.
     - A sine run at codes 0 and 63 at tt (``make trim-sine``). It has not
       been run yet, which the datasheet states.
   * - R8
     - A search running during the supply ramp could fix a wrong most
       significant bit.
     - serious
     - The search is held in reset while trim_en is low and waits 128 cycles
       after it rises.
     - Not built yet: the search logic is listed in ``signoff/pending``.
   * - R9
     - The levels bench needed the typical code, which no other corner's run
       makes, and the sine run outlasted the default time-out.
     - serious
     - The levels command runs the typical offset bench itself. The sine
       bench sets its own time-out.
     - CI runs both at every corner.
   * - R10
     - OTA1 flicker noise with a 0.5 um input pair added 25 to 30 uVrms in
       band.
     - serious
     - Flicker has its own budget line. OTA1 may take up to 300 uA with a
       long input pair. The model carries the noise from ``.noise``.
     - ``noise`` bench (stretch row), ``settle``.
   * - R11
     - A 2112-cycle whole-circuit run takes 32 to 53 minutes at about 1 s a
       cycle, and a 1024-cycle record read 42.7 to 79.8 dB over start phases.
     - serious
     - The record stays at 2048 cycles with a Blackman-Harris window. The
       time of one cycle at ss_cold is measured and recorded.
     - ``make cycle-time``, recorded in the README with the CI wall time.
   * - R12
     - V2 passes 0.6 Vpp above -1 dBFS and the loop diverges at 0 dBFS.
     - serious
     - OTA2's differential output is limited to about +/-0.3 V.
     - ``branches`` bench (``v2_limit_mv`` at most 320 mV at every corner)
       and ``overload`` bench.
   * - R13
     - A folded cascode at 1.98 V swings about 1.4 V per side, so without an
       explicit limit a full-scale input drives V2 far past 0.6 Vpp, and no
       row at -3 dBFS or +0.3 V would notice.
     - serious
     - OTA2 carries an explicit clamp. A whole-circuit bench holds the input
       at full scale, then returns it to +0.3 V.
     - ``overload`` bench at every corner: ``v2_peak_mv`` at most 320 mV
       (met) and ``recovery_cycles`` at most 8 (missed, 11 to 28 cycles, and
       listed in ``signoff/pending``).
   * - R14
     - With trim_en strapped high through power-up there is never a low
       period, so the search starts in a random state, can report done at
       once and store a code up to 12 mV wrong.
     - serious
     - The search must also be held in reset by a power-on signal until the
       supply and bias are valid. The rule is part of the search's
       description.
     - Not built yet: listed in ``signoff/pending`` with a power-up test that
       starts with trim_en already high.
