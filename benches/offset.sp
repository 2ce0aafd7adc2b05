ktm_integrator1 offset over 16 cycles, input shorted, DAC held at level 0
* ============================================================================
* offset.sp    first-integrator offset bench for the trim
* ============================================================================
* The command benches put the kit header, the cells and the pin fixture
* ahead of this body.

* shorted input through the source resistance of both legs
Vin in_s 0 0.8
Rinp in_s inp 500
Rinn in_s inn 500

* quantizer outputs held at level 0, so only offset and trim charge integrate
Rqhi low_s qhi 1k
Rqlo high_s qlo 1k

* Twenty mismatch samples run at tt, so the bench takes the looser tolerance of
* the whole-circuit runs.
.option reltol=1e-3 klu

Xin1 inp inn csbp csbn p1d vdd 0 ktm_bootstrap
Xin2 inp inn cffp cffn p2d vdd 0 ktm_bootstrap
Xint1 csbp csbn ctp ctn v1p v1n refp refn vcm ib1 ib2 b1v b2v
+ dac_pr dac_nr dac_pn dac_nn dac_z vdd 0 ktm_integrator1
Xint2 v1p v1n cffp cffn v2p v2n refp refn vcm ib3 ib4 b1v b2v b1d b2dv b1d n1 n2 n1d n2d
+ dac_pr dac_nr dac_pn dac_nn dac_z vdd 0 ktm_integrator2
Xquant v2p v2n vcm t13 p1 ib5 bit_hi bit_lo vdd 0 ktm_quantizer
Xclock phi1 phi2 qhi qlo refn refp p1 p2 p1d p2d b1v b2v b1d b2dv
+ dac_pr dac_nr dac_pn dac_nn dac_z n1 n2 n1d n2d vdd 0 ktm_clocks
Xbias ibias ib1 ib2 ib3 ib4 ib5 vdd 0 ktm_bias
Xtrim refp refn t1 vcm t13 ctp ctn p1d trim_en
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ low_s low_s low_s low_s low_s low_s vdd 0 ktm_trim_dac

* The operating point leaves the CMFB tail gate and the summing nodes near 0 V,
* from which OTA1 takes 20 to 27 cycles to leave the rail (the start-up bench
* covers that). They start at their working levels instead.
.ic v(xint1.sump)=0.98 v(xint1.sumn)=0.98 v(v1p)=0.98 v(v1n)=0.98 v(xint1.ctl)=0.69
+ v(xint2.sa)=0.98 v(xint2.sb)=0.98

.control
set num_threads=1
save v1p v1n
tran 78.125n 2.53u 1.2u 4n

* V1 in the middle of phase 1 of cycles 16 and 32, sixteen phase-2 steps apart
let v1_diff = v(v1p)-v(v1n)
meas tran v1_start find v1_diff at=1269.5n
meas tran v1_end   find v1_diff at=2519.5n
echo "v1_start = $&v1_start"
echo "v1_end = $&v1_end"
.endc
.end
