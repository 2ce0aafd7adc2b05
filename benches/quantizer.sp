quantizer testbench: thresholds, hysteresis and decision time
* ============================================================================
* quantizer.sp    ktm_quantizer thresholds and decision time
* ============================================================================

.option klu

.param period = 78.125n
.param high   = 36.66n

* ----------------------------------------------------------------------------
* Supplies and divider taps (vcm and t13 as ktm_trim_dac presents them)
* ----------------------------------------------------------------------------
vsup   vdds  0    {vdd}
rsup   vdds  vdd  5
rvss   vss   0    5
vtlo   tlos  0    0.98
rtlo   tlos  tlo  4.8k
ctlo   tlo   vss  5p
vthi   this  0    1.02
rthi   this  thi  3.47k
cthi   thi   vss  1.8p

* ----------------------------------------------------------------------------
* Bias mirror with its 10 uA reference, unused sinks on vdd
* ----------------------------------------------------------------------------
vbs    vbs   0    {vdd}
ibias  vbs   ibias 10u
xbias  ibias vdd vdd vdd vdd ib vdd vss ktm_bias

* ----------------------------------------------------------------------------
* Phase 1 clock and V2
* ----------------------------------------------------------------------------
vp1    cp1   0    pulse(0 {vdd} 0 0.2n 0.2n {high} {period})
rp1    cp1   p1   50

* V2 ramps from -60 mV to +60 mV in 240 cycles and back, 0.5 mV a cycle. For the
* decision-time run the ramp is switched off and the step source is used.
vramp  ramp  0    pwl(0 -0.06 18.75u 0.06 37.5u -0.06)
vsr    sr    0    dc 1
vtst   tst   0    dc 0
bv2p   v2ps  0    v = 0.98 + 0.5*(v(ramp)*v(sr) + v(tst))
bv2n   v2ns  0    v = 0.98 - 0.5*(v(ramp)*v(sr) + v(tst))
rv2p   v2ps  v2p  200
rv2n   v2ns  v2n  200
cv2p   v2p   vss  0.8p
cv2n   v2n   vss  0.8p

* ----------------------------------------------------------------------------
* Quantizer with its pin and clock-decoder loads
* ----------------------------------------------------------------------------
xq     v2p v2n tlo thi p1 ib qhi qlo vdd vss ktm_quantizer
cqhi   qhi   vss  60f
cqlo   qlo   vss  60f

.control
set num_threads=1
save v(qhi) v(qlo) v(p1)

* thresholds on the rising and the falling ramp
tran 0.1n 37.5u 0 0.5n
meas tran thu when v(qhi)=0.8 rise=1 td=0.5u
meas tran thd when v(qhi)=0.8 fall=1 td=18.75u
meas tran tlu when v(qlo)=0.8 rise=1 td=0.5u
meas tran tld when v(qlo)=0.8 fall=1 td=18.75u
let tp = 78.125e-9
let slope = 0.12/18.75e-6
let hiu = -0.06 + slope*floor(thu/tp)*tp
let hid = 0.06 - slope*(floor(thd/tp)*tp - 18.75e-6)
let lou = -0.06 + slope*floor(tlu/tp)*tp
let lod = 0.06 - slope*(floor(tld/tp)*tp - 18.75e-6)
let thr_hi_mv = 500*(hiu + hid)
let thr_lo_mv = 500*(lou + lod)
let hyst_hi_mv = 1000*(hiu - hid)
let hyst_lo_mv = 1000*(lou - lod)
echo "thr_hi_mv = $&thr_hi_mv"
echo "thr_lo_mv = $&thr_lo_mv"
echo "hyst_hi_mv = $&hyst_hi_mv"
echo "hyst_lo_mv = $&hyst_lo_mv"

* decision time with 1 mV over the measured upper threshold
let vstep = hiu + 0.001
alter vsr dc = 0
alter @vtst[pulse] = [ -0.06 $&vstep 50n 0.2n 0.2n 1u 2u ]
tran 0.02n 160n 0 0.05n
meas tran tclk when v(p1)=0.8 rise=2
meas tran tdec when v(qhi)=0.8 rise=1 td=60n
let decision_ns = 1e9*(tdec - tclk)
echo "decision_ns = $&decision_ns"
.endc
.end
