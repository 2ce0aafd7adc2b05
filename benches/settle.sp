* settle: first integrator settling after full-scale steps
* ============================================================================
* settle.sp    first-integrator settling after full-scale steps
* ============================================================================

* The capacitor plates that only switches reach have no DC path for the
* operating point; 1 Tohm to ground gives them one and moves nothing in 1 us.
.option rshunt=1e12 klu

.param period = 78.125n

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

VDD  vdds  0 {vdd}
RDD  vdds  vdd 0.2
VRP  refps 0 1.1
RRP  refps refp 5
CRP  refp  0 10p
VRN  refns 0 0.5
RRN  refns refn 5
CRN  refn  0 10p

* vcm and taps 8 and 13 as the divider presents them, decoupled
VCM  vcms  0 0.98
RCM  vcms  vcm 4.8k
CCM  vcm   0 5p
VT8  t8s   0 0.82
RT8  t8s   t8  4.8k
CT8  t8    0 1.8p
VT13 t13s  0 1.02
RT13 t13s  t13 4.8k
CT13 t13   0 1.8p

IBI  vdd  ibias 10u
RBI  vdd  ibias 10meg
XBI  ibias ib1 ib2 ib3 ib4 ib5 vdd 0 ktm_bias

* ----------------------------------------------------------------------------
* Clocks and DAC levels through ktm_clocks
* ----------------------------------------------------------------------------

VP1  phi1s 0 pulse(0 {vdd} 0        0.2n 0.2n 36.8625n {period})
VP2  phi2s 0 pulse(0 {vdd} 39.0625n 0.2n 0.2n 36.8625n {period})
RP1  phi1s phi1 50
RP2  phi2s phi2 50

* DAC level by cycle: 0 up to cycle 3, then -1, +1, +1, -1, then 0. Each level
* changes 10 ns into phase 1, as the latches do.
VQH  qhs 0 pwl(0 0 400.65n 0 400.85n {vdd} 556.85n {vdd} 557.05n 0)
VQL  qls 0 pwl(0 {vdd} 322.45n {vdd} 322.65n 0 400.65n 0 400.85n {vdd} 556.85n {vdd} 557.05n 0 635.05n 0 635.25n {vdd})
RQH  qhs qhi 1k
RQL  qls qlo 1k

XCLK phi1 phi2 qhi qlo refn refp p1 p2 p1d p2d b1v b2v b1d b2dv
+ dac_pr dac_nr dac_pn dac_nn dac_z n1 n2 n1d n2d vdd 0 ktm_clocks

* ----------------------------------------------------------------------------
* Input: full scale against the opposite DAC level
* ----------------------------------------------------------------------------

* U is +0.6 V in cycles 4 and 7 and -0.6 V in cycles 5 and 6, changed in
* phase 2 of the cycle before, so each step moves V1 by 0.6 V.
VUD  ud 0 pwl(0 0 284.35n 0 284.55n 0.3 362.45n 0.3 362.65n -0.3 518.75n -0.3 518.95n 0.3 596.85n 0.3 597.05n 0)
BUP  ups 0 v = 0.8 + v(ud)
BUN  uns 0 v = 0.8 - v(ud)
RINP ups inp 500
RINN uns inn 500
XBS1 inp inn csbp csbn p1d vdd 0 ktm_bootstrap
XBS2 inp inn cffp cffn p2d vdd 0 ktm_bootstrap

* ----------------------------------------------------------------------------
* First integrator and its loads
* ----------------------------------------------------------------------------

XI1 csbp csbn ctp ctn v1p v1n refp refn vcm ib1 ib2
+ b1v b2v dac_pr dac_nr dac_pn dac_nn dac_z vdd 0 ktm_integrator1

* trim units, bottom plates held at tap 8
XCTP ctp t8 sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
XCTN ctn t8 sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94

* second integrator with its quantizer, as the modulator connects them
XI2 v1p v1n cffp cffn v2p v2n refp refn vcm ib3 ib4 b1v b2v b1d b2dv b1d n1 n2 n1d n2d
+ dac_pr dac_nr dac_pn dac_nn dac_z vdd 0 ktm_integrator2
XQ  v2p v2n vcm t13 p1 ib5 qho qlo2 vdd 0 ktm_quantizer
CQH qho  0 50f
CQL qlo2 0 50f

* modulator wire estimates on the shared lines
CWV1P v1p  0 20f
CWV1N v1n  0 20f
CWB1  b1v  0 30f
CWB2  b2v  0 30f

.ic v(xi1.sump)=0.98 v(xi1.sumn)=0.98 v(v1p)=0.98 v(v1n)=0.98 v(xi1.ctl)=0.69
+ v(xi2.sa)=0.98 v(xi2.sb)=0.98

.save v(v1p) v(v1n)

.control
set num_threads=1
tran 0.02n 661.25n 0 0.05n
let v1d = v(v1p) - v(v1n)

* each step from the rising edge of phase 2 to the end of phase 2
let tper = 78.125e-9

let ts = 4*tper + 39.1625e-9
let te = 4*tper + 75.9e-9
let tb = 4*tper + 38.5e-9
meas tran start_up find v1d at=$&tb
meas tran final_up find v1d at=$&te
let err = abs(v1d - final_up) - 1e-3*abs(final_up - start_up)
meas tran last_up when err=0 cross=last from=$&ts to=$&te
let settle_up = (last_up - ts)*1e9

let ts = 5*tper + 39.1625e-9
let te = 5*tper + 75.9e-9
let tb = 5*tper + 38.5e-9
meas tran start_back_down find v1d at=$&tb
meas tran final_back_down find v1d at=$&te
let err = abs(v1d - final_back_down) - 1e-3*abs(final_back_down - start_back_down)
meas tran last_back_down when err=0 cross=last from=$&ts to=$&te
let settle_back_down = (last_back_down - ts)*1e9

let ts = 6*tper + 39.1625e-9
let te = 6*tper + 75.9e-9
let tb = 6*tper + 38.5e-9
meas tran start_down find v1d at=$&tb
meas tran final_down find v1d at=$&te
let err = abs(v1d - final_down) - 1e-3*abs(final_down - start_down)
meas tran last_down when err=0 cross=last from=$&ts to=$&te
let settle_down = (last_down - ts)*1e9

let ts = 7*tper + 39.1625e-9
let te = 7*tper + 75.9e-9
let tb = 7*tper + 38.5e-9
meas tran start_back_up find v1d at=$&tb
meas tran final_back_up find v1d at=$&te
let err = abs(v1d - final_back_up) - 1e-3*abs(final_back_up - start_back_up)
meas tran last_back_up when err=0 cross=last from=$&ts to=$&te
let settle_back_up = (last_back_up - ts)*1e9

* worst of the four, and the smallest step, which must be full scale
let settle_ns = settle_up
let v1_step_mv = 1000*abs(final_up - start_up)
let smallest_step_mv = v1_step_mv
if settle_back_down > settle_ns
  let settle_ns = settle_back_down
  let v1_step_mv = 1000*abs(final_back_down - start_back_down)
end
if settle_down > settle_ns
  let settle_ns = settle_down
  let v1_step_mv = 1000*abs(final_down - start_down)
end
if settle_back_up > settle_ns
  let settle_ns = settle_back_up
  let v1_step_mv = 1000*abs(final_back_up - start_back_up)
end
let step_back_down_mv = 1000*abs(final_back_down - start_back_down)
let step_down_mv = 1000*abs(final_down - start_down)
let step_back_up_mv = 1000*abs(final_back_up - start_back_up)
if step_back_down_mv < smallest_step_mv
  let smallest_step_mv = step_back_down_mv
end
if step_down_mv < smallest_step_mv
  let smallest_step_mv = step_down_mv
end
if step_back_up_mv < smallest_step_mv
  let smallest_step_mv = step_back_up_mv
end
echo "settle_up_ns = $&settle_up"
echo "settle_back_down_ns = $&settle_back_down"
echo "settle_down_ns = $&settle_down"
echo "settle_back_up_ns = $&settle_back_up"
echo "settle_ns = $&settle_ns"
echo "v1_step_mv = $&v1_step_mv"
echo "smallest_step_mv = $&smallest_step_mv"
.endc

.end
