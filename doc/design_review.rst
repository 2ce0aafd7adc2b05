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
     - ``startup`` bench (``input_cm2_min_mv`` and ``input_cm2_max_mv``),
       after finding A1 showed that the left-plate short set no level.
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
     - Each unit is a pair of halves stepping in opposite directions, with
       every top plate on the Cs top plates. The halves are 5.0 fF, 4% over
       the nominal ratio, because the extracted Cs carries about 5% more
       plate capacitance than its schematic, and the span then falls inside
       both rows with either value of Cs (12.16 and 11.68 mV extracted,
       12.71 and 12.28 mV on the schematic, at tt).
     - ``trimspan`` bench (span of each half against 12.3 and 11.9 mV),
       ``trim`` bench (``offset_spread``).
   * - R7
     - Trim plates returning on the comparators' edge moved tap 7 by 18 to
       34 mV at large codes and cost 4 to 7 dB of SQNR.
     - serious
     - The trim tap and VCM are decoupled, and the trim plates return on the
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
     - The record was kept at 2048 samples with a Blackman-Harris window.
       After finding A3 it is two records of 1024 samples with seeded input
       noise and a sine-fit estimate, run side by side. The time of one
       cycle at tt and at ss_cold is measured and recorded.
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
       and ``recovery_cycles`` at most 8, both met at every corner in the
       sign-off run.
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

2. Findings on the first circuit
================================

The first circuit was read as built, netlists and testbenches, and three short
runs showed its cases. The table below lists each finding with the change
made and the run that now covers it. Figures in the fix column come from the
schematic, with the run named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - OTA2's input common mode had no DC level. The C21 left plates were
       only shorted to each other in phase 1, so from a start at 0 V sa and
       sb passed vcm and were still rising at cycle 127 (1.09 to 1.11 V at
       both slow corners), and the ``loop2`` bench read the level of its own
       1 Gohm tie.
     - serious
     - Each C21 left plate is reset to vcm in phase 1. The supply-ramp run
       then holds sa and sb at 0.980 to 0.987 V from cycle 28 on at both
       slow corners. The row moved from ``loop2`` to the ``startup`` bench.
       During start-up V1's common-mode overshoot still carried sa and sb to
       1.13 to 1.16 V at cycle 16. OTA1's tail gate had no DC path and lagged
       the bias by a cycle, so the loads drove V1 to the supply and its
       common-mode capacitors stored the error. The tail is now 28 times the
       reference on a 0.5 um channel, so the capacitors outweigh its gate.
       With the other changes of this release the row reads 1012 to 1018 mV
       at every corner.
     - ``startup`` bench: ``input_cm2_min_mv`` at least 930 and
       ``input_cm2_max_mv`` at most 1030 from cycle 16 on, every corner.
   * - A2
     - The block benches drove the boosted gates from ideal sources at
       refn + VDD, while ``ktm_clocks`` delivers 1.99 V at ss_cold and
       2.09 V at tt. A 2/0.15 C21 switch stalled near 1.10 V (gain 0.952 at
       V1 = +0.3 V), and ``switches`` measured a device the design did not
       contain.
     - serious
     - Every switch of the second integrator on a node near 1 V is a
       transmission gate whose PMOS half (gate at 0, from new phases n1, n2,
       n1d and n2d) carries the upper part of the range. The ``settle`` and
       ``branches`` benches drive the cells through ``ktm_clocks`` itself,
       and ``loop2`` takes the levels of its own ``ktm_clocks`` copy. The
       ``switches`` bench measures the integrators' own devices: the C21
       gate reads 1.14 kohm at 1.25 V at ss_cold.
     - ``branches`` bench: ``gain_c21_pos`` and ``gain_c21_neg`` within
       0.99 to 1.01, every corner. ``switches`` at every corner.
   * - A3
     - On the ideal loop the SNDR estimate (2048 samples, Blackman-Harris)
       read 74.0 to 82.9 dB over 40 start phases, sigma 2.2 dB.
     - serious
     - The input carries the circuit's in-band noise, sized from ``.noise``
       at the corner. The estimate is a filtered sine fit over two pooled
       records of 1024 samples: sigma 1.40 dB over 256 phases and seeds on
       the ideal loop, whose mean is printed beside the transistor figure.
     - ``tests/test_ideal_loop.py`` (sigma at most 1.5 dB over 16 phases and
       seeds); ``sine`` bench prints ``ideal_sndr_db`` and ``loss_db``.
   * - A4
     - The ``settle`` bench moved V1 by 0.3 V, half the worst full-scale step.
     - serious
     - The bench samples a full-scale input against the opposite DAC level,
       so each step moves V1 by 0.6 V. On the extracted first integrator it
       read 30.2 ns at ss_hot in the clean-clone sign-off run, so OTA1's
       load reference rose from 10 to 11.25 uA, after which it reads 22.9,
       26.8, 29.1 and 23.7 ns at tt, ss_cold, ss_hot and ff_hot.
     - ``settle`` bench: ``settle_ns`` at most 30 and ``smallest_step_mv`` at
       least 550, every corner.
   * - A5
     - The boosted drivers overshoot for a few hundred picoseconds, and no
       row bounded what a device sees.
     - serious
     - A new bench saves every node over 40 full-scale cycles and reads the
       largest gate-source, gate-drain and drain-source voltage of every MOS
       device. Its first run found the clamp-tie latch of OTA2 with 2.18 V
       from gate to source at tt, which is now set by PMOS on vdd-level
       phases. The row still misses at tt (2.31 V) and ff_hot (2.24 V). The
       post lists the ten worst devices: at tt OTA2's clamp enable gate,
       which falls 0.47 V below ground while the closed enable floats low in
       phase 2, then the dac_z driver, whose reading
       is partly trapezoidal ringing at the bench's 4 ns step, and the
       high node of OTA2's refresh-select latch (2.00 V at tt and 2.17 V at
       ff_hot with Gear integration). A copy with keepers in the clock
       decode, the drivers and the quantizer sort met neither corner and was
       not taken; the device-voltage note gives its figures.
     - ``stress`` bench: ``device_max_v`` at most 1.95 V at tt, ss_cold and
       ss_hot and at most the 1.98 V supply at ff_hot (open at tt and
       ff_hot, listed in ``signoff/pending``).
   * - A6
     - In the first cycles at ss_cold the quantizer gave bit_hi without
       bit_lo while V2 stayed within 1.4 mV.
     - serious
     - V2's common mode starts at the OTA2 operating point near 1.6 V, where
       the signal pairs take the whole tail current and each slice resolves
       its own small imbalance, with opposite signs in the two slices. The
       quantizer now sorts its two decisions (qhi is the AND, qlo the OR),
       so every code at the pins is a thermometer code.
     - ``startup`` bench: ``invalid_codes`` 0 after the start-up count,
       every corner.
   * - A7
     - Every long deck ran on Sparse 1.3, and five sine runs sharing the
       machine all passed the 118-minute time-out.
     - serious
     - Every transient deck sets ``.option klu``, and the whole-circuit decks
       whose results do not rest on a millivolt of V1 take a 4 ns step. The
       sine bench runs its two records side by side.
     - CI wall time and the CPU time of each bench, recorded in the README.
   * - A8
     - At 125 C the V2 clamps load OTA2 to a DC gain of 30 to 42, which leaks
       about 4% of V2 each cycle.
     - serious
     - Each clamp has a PMOS switch in its drain that stays open until a
       small detector on the same tie sees V2 within about 60 mV of the
       limit, so at small V2 only the detectors' leak loads OTA2. A
       whole-circuit run at ff_hot then showed the enable closing with V2 at
       105 to 160 mV, inside the signal range, because the detector's sink
       gained current at 125 C and a fixed current ratio lies further below
       the limit when the weak-inversion slope is shallow. The detector is
       now a copy of the clamp replica on a tie of its own about 35 mV above
       the clamp's, with a cascoded sink, so it trips a fixed voltage below
       the limit. The phase-1 loop gain and the limit are in the README's
       table (schematic of OTA2). The C21 gain at ff_hot still read 0.986,
       and runs with an ideal amplifier in OTA2's place showed that most of
       the error was the ratio of C21 to Cf2, whose single squares took the
       kit's corner edge bias by different fractions. Every ratio capacitor
       now has the perimeter-to-area ratio of the 200 fF unit, and the open
       clamp's drain has a keeper, after which both gains lie within 0.7%
       at every corner.
     - ``loop2`` bench: ``gain_phase1_db`` at least 45, every corner;
       ``branches`` bench: ``gain_c21_pos`` and ``gain_c21_neg``.
   * - A9
     - At ss_hot the third harmonic stood at -67.4 dBc and the SNDR at
       66.6 dB.
     - serious
     - Four copies of the first circuit at ss_hot, each with one candidate
       changed, separated the causes: removing the V2 clamps gained 3.5 dB
       at almost the same HD3, stronger mid-rail switches gained 0.4 dB, and
       more OTA1 current cost 1.8 dB and 6 dB of HD3 through lost output
       range. The clamp is now enabled only near the limit (A8). In the
       clean-clone sign-off run the sine bench reads 75.5 dB at tt and
       73.8 dB at ss_hot (HD3 near -80 dBc), but 57.2 dB at ss_cold (HD3
       -61.6 dBc) and 67.2 dB at ff_hot (HD3 -71.3 dBc). The ff_hot miss was
       the limit detector closing the clamp inside the signal range (A8).
       With the detector changed, the sine bench in the clean-clone sign-off
       run reads 74.2 dB at tt, 75.3 dB at ss_hot and 72.1 dB at ff_hot (HD3
       -79.5, -80.6 and -76.1 dBc), and a run of the same bench at ss_cold
       reads 71.1 dB (HD3 -73.9 dBc), so the row is met at every corner. The
       change cost the overload recovery at ss_hot (16 cycles against 8),
       because the enable chattered in full-scale overload. The enable is
       now released in phase 1 only, and the overload bench reads 1, 2, 1
       and 1 cycles at tt, ss_cold, ss_hot and ff_hot.
     - ``sine`` bench prints ``hd2_dbc`` and ``hd3_dbc`` beside ``sndr_db``
       at every corner.
   * - A10
     - With the real trim DAC in the settle bench, its plates behind gates
       stalled at 0.8 V gave 76 ns at ss_cold.
     - serious
     - Units step between refn and tap 1 through NMOS.
     - ``settle`` bench, codes 32, 0 and 63.
