ktm_modulator windowed DC levels at 0 V and +0.3 V in one run
* ============================================================================
* levels.sp    whole-circuit DC levels over 48-cycle windows
* ============================================================================
* The levels command puts the kit header, the cells and the pin fixture with
* the typical trim code ahead of this body.

.include $ROOT/cells/ktm_modulator.spice

* A whole-circuit cycle costs 4.6 s of CPU at reltol 1e-4 and 1.8 s at 1e-3, so
* the long runs take the looser tolerance to fit CI.
.option reltol=1e-3 klu

* 0 V differential until cycle 96, then +0.3 V
Vinp inp_s 0 pwl(0 0.8 7.5u 0.8 7.5002u 0.95)
Vinn inn_s 0 pwl(0 0.8 7.5u 0.8 7.5002u 0.65)
Rinp inp_s inp 500
Rinn inn_s inn 500

Xdut vdd 0 inp inn refp refn ibias phi1 phi2
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_en
+ bit_hi bit_lo
+ trim_result5 trim_result4 trim_result3 trim_result2 trim_result1 trim_result0 trim_done
+ ktm_modulator
Chi bit_hi 0 50f
Clo bit_lo 0 50f

.control
set num_threads=1
save bit_hi bit_lo xdut.v1p xdut.v1n
tran 78.125n 12.558u 0.058u 4n

* V1 in the middle of phase 1 at each window edge: cycles 48, 96, 112 and 160
let v1_diff = v(xdut.v1p)-v(xdut.v1n)
meas tran v1_w0_start find v1_diff at=3.7695u
meas tran v1_w0_end   find v1_diff at=7.5195u
meas tran v1_w1_start find v1_diff at=8.7695u
meas tran v1_w1_end   find v1_diff at=12.5195u
echo "v1_w0_start = $&v1_w0_start"
echo "v1_w0_end = $&v1_w0_end"
echo "v1_w1_start = $&v1_w1_start"
echo "v1_w1_end = $&v1_w1_end"

* levels 58 ns into every cycle
linearize bit_hi bit_lo
set wr_singlescale
set wr_vecnames
wrdata levels_bits.txt bit_hi bit_lo
.endc
.end
