==========================================
Block benches at the crossing corners
==========================================

1. Corners
==========

The sign-off corners move process, supply and temperature together. The
crossing corners below pair them the other way within the specification's
ranges, and set the passives against the transistors. They live in
``benches/crossings/crossings.toml``, outside ``signoff/``, so CI does not run
them.

.. list-table::
   :header-rows: 1
   :widths: 20 14 14 18 34

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold_high
     - ss
     - 1.98 V
     - -40 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_rc_low
     - ss
     - 1.80 V
     - 27 C
     - low
   * - ff_rc_high
     - ff
     - 1.80 V
     - 27 C
     - high

2. Run
======

``make crossings`` runs the shortest bench of each block (switches, settle,
loop1, loop2, branches, quantizer, clocks) and the 32-cycle whole-circuit
deck (cycle) once at each crossing corner, two at a time, and writes every
printed figure to ``build/crossings/results.txt``. The configuration includes
the specification's limits, so the binding rows on these benches are judged
at the crossing corners as well. The rows of the project's own are compared
by hand below.

Every figure comes from the schematic, with estimated wire loads. The run
below used the cells of the change that enabled the V2 clamp, drew the first
integrator and made the quantizer codes valid by construction, less the two
keeper devices (xl5, xl6) of the second integrator's select latch, which were
added after the run. The circuits are still changing, so the table holds for
that tree only. It has not been repeated since the quantizer gained its
preamplifier, OTA1's tail was shortened, the second integrator's ratio
capacitors were redrawn and its clamp enable was given a phase-1 release.

3. Results
==========

The figures are listed below, with the bar of the row that judges each one at
the sign-off corners. A figure without a row is given for reference, and a
figure that misses its bar is set in bold.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 24

   * - Figure
     - ss_cold_high
     - ff_hot_low
     - ss_rc_low
     - ff_rc_high
     - Sign-off bar
   * - switches.ron_boot_ohm
     - 75.1
     - 127.8
     - 104.7
     - 79.1
     - at most 200 (input_switch)
   * - switches.ron_vcm_ohm
     - 218.0
     - 591.2
     - 419.2
     - 225.7
     - no row
   * - switches.ron_t8_ohm
     - 119.3
     - 240.7
     - 188.6
     - 121.1
     - no row
   * - switches.ron_refn_ohm
     - 116.6
     - 250.8
     - 181.9
     - 124.2
     - no row
   * - settle.settle_ns
     - 22.08
     - 24.20
     - 22.08
     - 22.60
     - at most 30 (settling)
   * - settle.smallest_step_mv
     - 599.7
     - 598.1
     - 599.6
     - 599.6
     - at least 550 (settle_step)
   * - loop1.pm_deg
     - 70.3
     - 71.8
     - 69.7
     - 72.6
     - at least 60 (phase_margin)
   * - loop1.cm_pm_deg
     - 78.6
     - 76.3
     - 79.1
     - 75.1
     - at least 45 (cm_margin1)
   * - loop2.pm_deg
     - 69.4
     - 74.0
     - 68.7
     - 73.3
     - at least 60 (phase_margin2)
   * - loop2.cm_pm_deg
     - 96.7
     - 91.5
     - 94.2
     - 94.3
     - at least 45 (cm_margin2)
   * - loop2.gain_phase1_db
     - 66.9
     - 56.0
     - 61.9
     - 61.6
     - at least 45 (ota2_gain)
   * - branches.sign_errors
     - 0
     - 0
     - 0
     - 0
     - 0 (branch_signs)
   * - branches.v2_limit_mv
     - 313.8
     - 285.8
     - 317.6
     - 287.3
     - at most 320 (v2_limit)
   * - branches.gain_c21_pos
     - 0.9985
     - 0.9910
     - **0.9898**
     - 1.0037
     - 0.99 to 1.01 (gain_c21_high)
   * - branches.gain_c21_neg
     - 0.9990
     - 0.9913
     - **0.9884**
     - 1.0047
     - 0.99 to 1.01 (gain_c21_low)
   * - branches.gain_cff
     - 0.9990
     - 0.9798
     - 0.9796
     - 1.0088
     - no row
   * - branches.gain_cd2
     - 0.9990
     - 0.9912
     - 0.9834
     - 1.0101
     - no row
   * - quantizer.thr_hi_mv
     - 39.25
     - 39.0
     - 38.75
     - 37.5
     - no row
   * - quantizer.thr_lo_mv
     - -39.5
     - -39.25
     - -38.75
     - -37.5
     - no row
   * - quantizer.decision_ns
     - 0.48
     - 0.46
     - 0.56
     - 0.38
     - no row
   * - clocks.gap_min_ns
     - 1.25
     - 1.17
     - 1.14
     - 1.25
     - no row
   * - clocks.boost_rise_ns
     - 0.69
     - 0.94
     - 0.87
     - 0.73
     - no row
   * - cycle.seconds_per_cycle
     - 2.88
     - 1.98
     - 2.23
     - 2.46
     - no row

4. Findings
===========

Every block worked at every crossing corner, and the whole-circuit deck ran
all 32 cycles at each. That deck prints only its cost, so it shows that the
circuit converges there and says nothing of its function.

Two rows of the project's own were missed, both by the second integrator at
ss_rc_low. The C21 branch gain was 0.9898 at +0.3 V and 0.9884 at -0.3 V
against a bar of 0.99 to 1.01. The Cff and Cd2 branches, which have no row,
fell to 0.980 and 0.983 at the same corner and to 0.980 and 0.991 at
ff_hot_low. The V2 limit came within 2.4 mV of its bar at ss_rc_low.

The switch on vcm (30/0.15 um in the switches bench) read 591 ohm at
ff_hot_low and 419 ohm at ss_rc_low, against at most 226 ohm at the other two
crossings. No row bounds it, but the branch gains above fall at the same two
corners. The quantizer thresholds stayed within 2.5 mV of +/-40 mV.
