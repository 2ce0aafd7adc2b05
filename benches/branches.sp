branches testbench: second integrator, one cycle per branch, then overdrive
* ============================================================================
* branches.sp    branch signs, gains and output limit of integrator 2
* ============================================================================

* The capacitor plates that only switches reach have no DC path for the
* operating point; 1 Tohm to ground gives them one and moves nothing in 3 us.
.option rshunt=1e12 klu

.param period = 78.125n

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vsup   vdds  0     {vdd}
rsup   vdds  vdd   0.2
vrefp  refps 0     1.1
rrefp  refps refp  5
crefp  refp  0     10p
vrefn  refns 0     0.5
rrefn  refns refn  5
crefn  refn  0     10p

* vcm and tap 13 as the divider presents them
vvcm   vcms  0     0.98
rvcm   vcms  vcm   4.8k
cvcm   vcm   0     5p
vt13   t13s  0     1.02
rt13   t13s  t13   4.8k
ct13   t13   0     1.8p

ibias  vdd   ibias 10u
rbias  vdd   ibias 10meg
xbias  ibias ib1 ib2 ib3 ib4 ib5 vdd 0 ktm_bias
cib1   ib1   0     20f
cib2   ib2   0     20f

* ----------------------------------------------------------------------------
* Clocks and DAC levels through ktm_clocks
* ----------------------------------------------------------------------------

vphi1  phi1s 0 pulse(0 {vdd} 0        0.2n 0.2n 36.8625n {period})
vphi2  phi2s 0 pulse(0 {vdd} 39.0625n 0.2n 0.2n 36.8625n {period})
rphi1  phi1s phi1 50
rphi2  phi2s phi2 50

* DAC level of each cycle, changed 10 ns into phase 1 as the latches do:
* 0 up to cycle 22, +1 in cycle 23, 0 in cycle 24, -1 from cycle 25 on
vqh    qhs   0 pwl(0 0 1806.9n 0 1807.1n {vdd} 1885.0n {vdd} 1885.2n 0)
vql    qls   0 pwl(0 {vdd} 1963.1n {vdd} 1963.3n 0)
rqh    qhs   qhi 1k
rql    qls   qlo 1k

xclk   phi1 phi2 qhi qlo refn refp p1 p2 p1d p2d b1v b2v b1d b2dv
+      dac_pr dac_nr dac_pn dac_nn dac_z n1 n2 n1d n2d vdd 0 ktm_clocks

* gate loads of the first integrator on the shared lines
cl1v   b1v   0 40f
cl2v   b2v   0 40f
cldz   dac_z 0 30f
cldpr  dac_pr 0 30f
cldnr  dac_nr 0 30f
cldpn  dac_pn 0 30f
cldnn  dac_nn 0 30f

* ----------------------------------------------------------------------------
* V1 and U, one branch at a time
* ----------------------------------------------------------------------------

* V1 is +0.3 V in cycle 20 and -0.3 V in cycle 21, U is +0.1 V in cycle 22,
* and from cycle 25 on U = +0.6 V against the DAC at -1 overdrives the loop.
vv1d   v1d    0 pwl(0 0 1572.5n 0 1572.7n 0.15 1650.6n 0.15 1650.8n -0.15 1728.8n -0.15 1729.0n 0)
vud    ud     0 pwl(0 0 1728.8n 0 1729.0n 0.05 1806.9n 0.05 1807.1n 0 1963.1n 0 1963.3n 0.3)
bv1p   v1ps   0 v = 0.98 + v(v1d)
bv1n   v1ns   0 v = 0.98 - v(v1d)
rv1p   v1ps   v1p  300
rv1n   v1ns   v1n  300
bup    ups    0 v = 0.8 + v(ud)
bun    uns    0 v = 0.8 - v(ud)
rup    ups    inp  500
run    uns    inn  500
xboot  inp inn cffp cffn p2d vdd 0 ktm_bootstrap

* ----------------------------------------------------------------------------
* Second integrator and its quantizer load
* ----------------------------------------------------------------------------

xi2    v1p v1n cffp cffn v2p v2n refp refn vcm ib3 ib4 b1v b2v b1d b2dv b1d n1 n2 n1d n2d
+      dac_pr dac_nr dac_pn dac_nn dac_z vdd 0 ktm_integrator2
xq     v2p v2n vcm t13 p1 ib5 qho qlo2 vdd 0 ktm_quantizer
cqho   qho   0 50f
cqlo   qlo2  0 50f

.ic v(xi2.sa)=0.98 v(xi2.sb)=0.98

.control
set num_threads=1
save v(v2p) v(v2n) v(xi2.sa) v(xi2.sb)
tran 0.1n 2656.25n 0 0.2n
let v2 = v(v2p) - v(v2n)

* V2 at the end of phase 2 of cycles 18 to 24
meas tran v18 find v2 at=1482.0n
meas tran v19 find v2 at=1560.1n
meas tran v20 find v2 at=1638.3n
meas tran v21 find v2 at=1716.4n
meas tran v22 find v2 at=1794.5n
meas tran v23 find v2 at=1872.6n
meas tran v24 find v2 at=1950.8n
let drift = ((v19 - v18) + (v24 - v23))/2
let gain_c21_pos = (v20 - v19 - drift)/(0.3*4/15)
let gain_c21_neg = (v21 - v20 - drift)/(-0.3*4/15)
let gain_cff = (v22 - v21 - drift)/(0.1*2/15)
let gain_cd2 = (v23 - v22 - drift)/(-0.6*2/15)
let sign_errors = 0
if gain_c21_pos < 0
  let sign_errors = sign_errors + 1
end
if gain_c21_neg < 0
  let sign_errors = sign_errors + 1
end
if gain_cff < 0
  let sign_errors = sign_errors + 1
end
if gain_cd2 < 0
  let sign_errors = sign_errors + 1
end
let gain_c21 = gain_c21_pos
if abs(gain_c21_neg - 1) > abs(gain_c21_pos - 1)
  let gain_c21 = gain_c21_neg
end
let c21_error_pct = 100*abs(gain_c21 - 1)
let drift_mv = 1000*drift
echo "drift_mv = $&drift_mv"
echo "gain_c21_pos = $&gain_c21_pos"
echo "gain_c21_neg = $&gain_c21_neg"
echo "c21_error_pct = $&c21_error_pct"
echo "gain_cff = $&gain_cff"
echo "gain_cd2 = $&gain_cd2"
echo "sign_errors = $&sign_errors"

* summing-node common mode over the idle cycles
let scm = 0.5*(v(xi2.sa) + v(xi2.sb))
meas tran sa_cm avg scm from=1171.9n to=1562.5n
let sa_cm_mv = 1000*sa_cm
echo "sa_cm_mv = $&sa_cm_mv"

* overdrive from cycle 25
let v2abs = abs(v2)
meas tran v2max max v2abs from=1953.1n to=2656.25n
let v2_limit_mv = 1000*v2max
echo "v2_limit_mv = $&v2_limit_mv"
.endc
.end
