ktm_modulator -3 dBFS sine, whole circuit on transistors
* ============================================================================
* sine.sp    whole-circuit sine run for SNDR and power
* ============================================================================

.include $ROOT/cells/ktm_modulator.spice

* A whole-circuit cycle costs 4.6 s of CPU at reltol 1e-4 and 1.8 s at 1e-3, so
* the long runs take the looser tolerance to fit CI.
.option reltol=1e-3 klu

* Start phase of the sine (degrees) and rms of the input noise on each leg (V).
* scripts/sine_run.py sets both, and the seed, for each record.
.param phase=0 noise_leg=0

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

Vdd   vdd_s 0 {vdd}
Rdd   vdd_s vdd 0.2
Vrefp refp_s 0 1.1
Rrefp refp_s refp 5
Vrefn refn_s 0 0.5
Rrefn refn_s refn 5
* 10 uA with 10 Mohm of output resistance, from its own rail
Vbs   vbs 0 {vdd}
Ibias vbs ibias_s 10u
Rbias vbs ibias_s 10meg
Vbm   ibias_s ibias 0

* ----------------------------------------------------------------------------
* Input: -3 dBFS at 31.25 kHz with the circuit's own in-band noise
* ----------------------------------------------------------------------------

* The noise is white, Gaussian and held for each cycle, seeded by .option seed.
* Its rms is sized from the .noise estimate at this corner, so the quantizer is
* dithered as the silicon's own noise dithers it.
Vinp inp_s 0 sin(0.8  0.2123774 31.25k 0 0 {phase})
Vinn inn_s 0 sin(0.8 -0.2123774 31.25k 0 0 {phase})
Vnp  inp_n inp_s dc 0 trrandom(2 78.125n 0 {noise_leg} 0)
Vnn  inn_n inn_s dc 0 trrandom(2 78.125n 0 {noise_leg} 0)
Rinp inp_n inp 500
Rinn inn_n inn 500

* ----------------------------------------------------------------------------
* Clocks: 12.8 MHz, 2 ns gaps at half swing, 0.2 ns edges
* ----------------------------------------------------------------------------

Vphi1 phi1_s 0 pulse(0 {vdd} 0       0.2n 0.2n 36.8625n 78.125n)
Vphi2 phi2_s 0 pulse(0 {vdd} 39.0625n 0.2n 0.2n 36.8625n 78.125n)
Rphi1 phi1_s phi1 50
Rphi2 phi2_s phi2 50

* ----------------------------------------------------------------------------
* Static pins: trim code from the pins (32 unless set), search off
* ----------------------------------------------------------------------------

.param code=32
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)} b3={floor(code/8)-2*floor(code/16)}
.param b2={floor(code/4)-2*floor(code/8)} b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
Vc5 c5_s 0 {vdd*b5}
Vc4 c4_s 0 {vdd*b4}
Vc3 c3_s 0 {vdd*b3}
Vc2 c2_s 0 {vdd*b2}
Vc1 c1_s 0 {vdd*b1}
Vc0 c0_s 0 {vdd*b0}
Vlow low_s 0 0
Rc5 c5_s trim_code5 1k
Rc4 c4_s trim_code4 1k
Rc3 c3_s trim_code3 1k
Rc2 c2_s trim_code2 1k
Rc1 c1_s trim_code1 1k
Rc0 c0_s trim_code0 1k
Ren low_s trim_en   1k

* ----------------------------------------------------------------------------
* Macro and pin loads
* ----------------------------------------------------------------------------

Xdut vdd 0 inp inn refp refn ibias phi1 phi2
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_en
+ bit_hi bit_lo
+ trim_result5 trim_result4 trim_result3 trim_result2 trim_result1 trim_result0 trim_done
+ ktm_modulator

Chi bit_hi 0 50f
Clo bit_lo 0 50f

.control
set num_threads=1
save bit_hi bit_lo vdd_s i(Vdd) i(Vrefp) i(Vrefn) i(Vbm) ibias

* 32 settling cycles, after the 19 to 23 of the start-up bench, then 1024
* samples taken 58 ns into each cycle (phase 2)
tran 78.125n 82.479875u 2.558u 4n

meas tran idd   avg i(Vdd)   from=2.558u to=82.479875u
meas tran irefp avg i(Vrefp) from=2.558u to=82.479875u
meas tran irefn avg i(Vrefn) from=2.558u to=82.479875u
let pbias_t = v(ibias)*i(Vbm)
meas tran pbias avg pbias_t from=2.558u to=82.479875u
meas tran vsup  avg v(vdd_s) from=2.558u to=82.479875u
let power_mw = 1e3*(pbias - vsup*idd - 1.1*irefp - 0.5*irefn)
echo "power_mw = $&power_mw"

linearize bit_hi bit_lo
set wr_singlescale
set wr_vecnames
wrdata sine_bits.txt bit_hi bit_lo
.endc

.end
