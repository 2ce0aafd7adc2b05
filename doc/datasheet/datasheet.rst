=========================================
KTM telemetry delta-sigma modulator
=========================================

1. Description
==============

The ktm_modulator is a hard macro for the telemetry channel of a multi-rail
PMIC on SKY130. It is a second-order, discrete-time, low-distortion
delta-sigma modulator with a 3-level quantizer, clocked at 12.8 MHz for a
100 kHz band (OSR 64), and it carries a 6-bit offset trim.

The loop follows the shifted-loop-delay principle of *Wideband Discrete-Time
Delta-Sigma Analog-to-Digital Converters With Shifted Loop Delays* (chapter 2,
section 2.2). The delay of the last integrator sits in the feedback path, so
the second integrator also forms the feed-forward sum and no active adder is
needed, and the quantizer has a whole phase to decide. With unity signal
transfer the first integrator carries only shaped quantization noise.

2. Pins
=======

The macro pins are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
   * - inp, inn
     - analog input
     - 1.2 Vpp differential full scale around 0.8 V, each leg driven
       through 500 ohm
   * - refp, refn
     - analog input
     - 1.1 V and 0.5 V from a buffered reference (5 ohm or less),
       decoupled inside by 10 pF each
   * - ibias
     - analog input
     - 10 uA into the pin
   * - phi1, phi2
     - digital input
     - non-overlapping 12.8 MHz phases, 2 ns gaps, 0.2 ns edges
   * - trim_code[5:0]
     - digital input, static
     - offset binary, 32 is no correction
   * - trim_en
     - digital input, static
     - 1 runs the search and lets it drive the trim DAC
   * - bit_hi, bit_lo
     - digital output
     - thermometer code: 11 is +1, 01 is 0, 00 is -1
   * - trim_result[5:0], trim_done
     - digital output
     - search result and its flag

3. Operation
============

3.1 Loop
--------

With U the differential input, V the quantizer output (+0.6, 0 or -0.6 V)
and E its error, the loop obeys the equations below.

::

    V1  = a (z^-1/2 U - z^-1 V) / (1 - z^-1)            a  = Cs/Cf1 = 1/2
    V2  = (c1 V1 + c2 U - c3 z^-1 V) / (1 - z^-1)       c1 = 4/15, c2 = c3 = 2/15
    V   = Q(V2), thresholds at +/-40 mV
    NTF = (1 - z^-1)^2        STF = 1 + z^-1/2 - z^-1

3.2 Phases
----------

Every switch follows phi1, phi2 or a copy delayed by about 0.5 ns, so the top
plates open before the bottom plates. The table below gives what each block
does in each phase.

.. list-table::
   :header-rows: 1
   :widths: 12 30 30 28

   * - Phase
     - First integrator
     - Second integrator
     - Quantizer
   * - phi1
     - Cs tracks the input through the bootstrapped switch, its top plate
       on vcm. OTA1 holds V1.
     - Left plates shorted across each pair, right plates on vcm. OTA2
       holds V2.
     - Both comparators fire on the rising edge and latch V.
   * - phi2
     - Cs top plate on the summing node, bottom plate on the DAC level.
       V1 integrates a (U - V).
     - C21 follows V1, Cff follows U, Cd2 takes the DAC level, and V2
       integrates.
     - The latches hold V for both DACs and the pins.

The DAC level +1 puts refp on the positive bottom plate and refn on the
negative one, -1 swaps them, and 0 shorts the two plates. C21 and Cff are
crossed and Cd2 is straight, because each branch of the second integrator is
reset in phase 1 and inverts.

4. Offset trim
==============

4.1 Trim DAC
------------

The trim adds charge to the first integrator in phase 2. A divider of
fifteen 2 kohm res_high_po segments runs from refn to refp (20 uA), so tap 1
is 0.54 V, 40 mV above refn. One trim unit is a pair of 5.0 fF cap_mim_m3_1
halves whose top plates join the Cs top plates, one on each side. In a
selected unit one half steps from refn to tap 1 while the other steps from
tap 1 to refn, which moves about 10 fF x 40 mV of differential charge,
0.384 mV at the input, and no common-mode charge. The plates step when
phase 1 ends, while the Cs top plates float, and return just after the
comparators fire. Every switch of the array is an NMOS device with its gate
at vdd, which keeps 1 V of gate drive at the 0.5 to 0.54 V levels at ss_cold.
The largest group then returns to its level with a time constant near
0.1 ns, estimated from the switch resistance and the plate capacitance.

For a code value v = code - 32, |v| units are selected and the sign of v sets
which half rises. The groups hold 1, 2, 4, 8 and 16 units, plus one unit that
serves negative codes only. A code above 32 subtracts v x 0.384 mV from the
input, so a part that reads positive with its input shorted needs a higher
code. The span is -12.3 to +11.9 mV.

4.2 Search
----------

The search logic is not placed yet, and the search input of the code
multiplexer is held at code 32 with trim_done low. The search will work as
follows. It is held in reset while trim_en is low, and also by a power-on
signal until the supply and the bias are valid, so that a part strapped with
trim_en high at power-up still starts a full search. After it leaves reset it
waits 128 cycles. Then for each of the six bits, most significant first, it
sets the trial bit, waits 16 cycles and accumulates 256 samples through a
sinc2 filter, and it keeps the bit while the sum is still positive. Two more
accumulations, at the found code and its neighbour, keep the one of smaller
magnitude, which leaves at most half a step (0.19 mV). While trim_en is high
the search result drives the DAC, and while it is low the trim_code pins do.

4.3 Tester procedure
--------------------

The procedure below finds and stores the trim code of each part. It is run
once, at 27 C and the typical supply.

1. Hold trim_en low. Apply vdd, refp, refn and the bias current, then start
   phi1 and phi2.
2. Short the input: drive inp and inn from one 0.8 V source, each through its
   500 ohm.
3. Wait at least 64 clock cycles for the modulator to start.
4. Raise trim_en and wait for trim_done. The search takes 2,304 cycles
   (180 us).
5. Read trim_result[5:0] and store it in the PMIC's non-volatile trim.
6. Apply the stored code on trim_code[5:0] and lower trim_en. The part then
   runs with that code at every supply and temperature.

Until the search logic is placed, steps 4 and 5 are replaced by a reading of
the bitstream: with the code at 32, the mean level over 4,096 cycles times
0.6 V gives the offset, and the code is 32 plus the offset divided by
0.384 mV, rounded.

5. Blocks
=========

The macro is built from the leaf blocks below, one SPICE subcircuit each,
under the top ``ktm_modulator``.

.. list-table::
   :header-rows: 1
   :widths: 20 50 30

   * - Cell
     - Contents
     - Key sizes
   * - ktm_bootstrap
     - bootstrapped NMOS switch pair, used for Cs in phase 1 and for Cff in
       phase 2
     - 10/0.15 um switches, 0.5 pF boot capacitor a side
   * - ktm_integrator1
     - Cs, Cf1, telescopic OTA1 with switched-capacitor common-mode feedback
       on the tail, top-plate and DAC switches
     - Cs 1 pF, Cf1 2 pF a side, input pair 60/1 um, about 280 uA
   * - ktm_integrator2
     - C21, Cff, Cd2, Cf2, folded-cascode OTA2 with switched-capacitor
       common-mode feedback and a clamp between its outputs
     - 400, 200, 200 fF and 1.5 pF a side from 200 and 300 fF units of one
       perimeter-to-area ratio, about 165 uA
   * - ktm_quantizer
     - two comparators, each a static resistor-loaded preamplifier with
       signal and threshold pairs ahead of a StrongARM latch, thresholds
       from taps 12 and 13
     - thresholds +/-40 mV, 8/2.5 um input pairs, about 12 uA
   * - ktm_trim_dac
     - 15-segment divider, 32 unit pairs stepping between refn and tap 1
       through NMOS switches, two moving lines and the code multiplexer
     - 2 kohm segments, 5.0 fF halves
   * - ktm_clocks
     - buffered and delayed phases, DAC selects, seven boosted gate drivers,
       four PMOS gate phases
     - drivers referenced to refn (five) and refp (two)
   * - ktm_bias
     - 10 uA input mirrored to four 10 uA sinks and a 2.5 uA quantizer
       sink
     - 8/2 um mirror

Switches on nodes between 0.6 and 1.2 V have NMOS devices whose gates are
boosted to refn + VDD (refp + VDD for the refp side of the DAC), because a
plain transmission gate stalls there at ss and -40 C. Their drivers take their
gate charge from refn, not from the divider taps, so vcm and the threshold
taps carry no load current. In the second integrator every such switch is a
transmission gate whose PMOS half, with its gate driven to 0 V by the phases
n1, n2, n1d and n2d, carries the part of the range above about 1 V, where the
boosted NMOS runs out of drive. No device sees more than its supply between
any two terminals in steady state.

6. Characteristics
==================

Every figure comes from ``signoff run`` on ``signoff/modulator.toml`` and
``signoff/ktm_integrator1.toml`` at the corners tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 125 C) and ff_hot (ff, 1.98 V,
125 C). The first integrator is simulated from its extracted layout
(capacitance only) wherever a bench instantiates the whole cell, which is
every bench but loop1 and noise, whose loop breaks and noise sources sit
inside the cell. Every other block is its schematic, with junction areas and
estimated wire loads. The whole-circuit sine runs carry a seeded input noise
sized from ``.noise``, because ngspice's devices are silent in a transient,
and the noise figure is an estimate from ``.noise`` of each clock phase,
because ngspice has no periodic noise analysis. Rows that are still open are
listed in ``signoff/pending`` with their reasons.

The table in the README of the project lists each figure at each corner, as
the sign-off run printed it, with the run that made it.

7. Verification
===============

The benches below feed the rows above. Each is a plain ngspice deck, or a
command that writes decks around the same cells. The block benches drive
their block through ``ktm_clocks`` itself, or, where an AC analysis needs a
held phase, at the levels that a ``ktm_clocks`` copy in the same deck
delivers at that corner.

.. list-table::
   :header-rows: 1
   :widths: 16 54 30

   * - Bench
     - What it runs
     - Figures
   * - sine
     - ``.noise`` of the first integrator for the input noise level, then two
       whole-circuit records of 1024 samples side by side, -3 dBFS at
       31.25 kHz with seeded in-band noise, sine-fit SNDR pooled over both
     - sndr_db, hd2_dbc, hd3_dbc, ideal_sndr_db, loss_db, noise_uvrms,
       power_mw
   * - levels
     - typical offset bench at codes 32 and 40, nearest code, then the whole
       circuit at 0 V and +0.3 V in 48-cycle windows
     - error_zero_mv, error_high_mv
   * - settle
     - first integrator with ``ktm_clocks``, both input switches, the real
       ``ktm_trim_dac`` at codes 32, 0 and 63, and the second integrator with
       its quantizer as its load. Each run steps V1 by the DAC alone with the
       input at 0 (0 to -0.3 V, back, 0 to +0.3 V, back) and by a full-scale
       input against the opposite DAC level (-0.3 to +0.3 V and back). Phase
       2 of each measured cycle is held 150 ns longer, and the settled V1 at
       its end is the final value. Settling is the last time V1 is more than
       0.1% of its step from that value, from phase 2's half-swing point at
       the pin.
     - settle_ns, settle_dac_ns, settle_full_ns, smallest_step_mv,
       dac_step_min_mv
   * - loop1, loop2
     - each OTA in its integrator network, both phases held at the levels of
       a ``ktm_clocks`` copy, differential and common-mode loop gain
     - pm_deg, cm_pm_deg, gain_phase1_db
   * - startup
     - whole circuit from a 1 us supply ramp with the clocks running
     - cycles, invalid_codes, input_cm2_min_mv, input_cm2_max_mv
   * - stress
     - whole circuit, 40 full-scale cycles, every node saved, terminal
       voltages of every MOS device after the first 8 cycles
     - vgs_max_v, vgd_max_v, vds_max_v, device_max_v
   * - noise
     - ``.noise`` of the first integrator in each phase, thermal and flicker
     - inband_uvrms (estimate)
   * - trim, trimspan
     - first-integrator offset over 16 cycles, input shorted, level held at 0
     - offset_mv, span_low_mv, span_high_mv
   * - branches
     - second integrator through ``ktm_clocks`` and ``ktm_bootstrap`` with
       its quantizer load, one branch a cycle (V1 at +0.3 and -0.3 V), then
       overdriven
     - sign_errors, gain_c21_pos, gain_c21_neg, v2_limit_mv
   * - overload
     - whole circuit at 0 dBFS for 64 cycles, then +0.3 V
     - v2_peak_mv, recovery_cycles
   * - switches
     - on-resistance of each switch family as the integrators draw it, with
       the gate drive of ``ktm_clocks``
     - ron_*_ohm
   * - quantizer_mc
     - trip points of both comparators over 20 mismatch seeds
     - hi_trip_mv, lo_trip_mv
   * - quantizer, clocks, cycle
     - thresholds and decision time, boosted levels and gaps, CPU time of a
       whole-circuit cycle; no row uses them
     - thr_hi_mv, thr_lo_mv, boost_*_v, seconds_per_cycle

Longer runs are make targets. ``make trim-sine`` runs the sine at codes 0 and
63 at tt, to show that the trim edges do not move the quantizer thresholds.
It has not been run for this release. ``make cycle-time`` gives the CPU time
of one whole-circuit cycle at tt and at ss_cold, and ``make crossings`` runs
each block's shortest bench at the crossing corners (``doc/crossings.rst``).
