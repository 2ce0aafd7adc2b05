quantizer mismatch testbench: rising trip point of each output
* ============================================================================
* quantizer_mc.sp    ktm_quantizer trip points by bisection
* ============================================================================

.option klu

.param period = 78.125n
.param high   = 36.66n
.param cm     = 0.98
.param below  = -0.1
.param vhi    = 0.04
.param vlo    = -0.04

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
vp1    cp1   0    pulse(0 {vdd} 10n 0.2n 0.2n {high} {period})
rp1    cp1   p1   50

* Four cycles a trial: V2 well below both thresholds, the high test level, well
* below again, the low test level. Each test level is approached from below, so
* both comparators give their rising trip points. V2 moves while p1 is low.
vv2p   v2ps  0    pwl(0 {cm+below/2} 60n {cm+below/2} 61n {cm+vhi/2} 138n {cm+vhi/2}
+                     139n {cm+below/2} 216n {cm+below/2} 217n {cm+vlo/2})
vv2n   v2ns  0    pwl(0 {cm-below/2} 60n {cm-below/2} 61n {cm-vhi/2} 138n {cm-vhi/2}
+                     139n {cm-below/2} 216n {cm-below/2} 217n {cm-vlo/2})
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
save v(qhi) v(qlo) v(vdd)

* search windows, 128 mV about each target
* Shell variables carry the search, because each tran opens a new plot that
* no longer sees the vectors of the last one.
set hi_bottom = -0.024
set hi_top    = 0.104
set lo_bottom = -0.104
set lo_top    = 0.024
set valid     = 1

* window check
* A trip point outside its window would leave the bisection at an edge, so both
* edges are simulated first and the figures are printed only if they hold.
alterparam vhi = $hi_bottom
alterparam vlo = $lo_bottom
reset
tran 0.05n 310n 0 0.25n
meas tran supply find v(vdd) at=300n
meas tran first_hi find v(qhi) at=40n
meas tran first_lo find v(qlo) at=40n
meas tran test_hi find v(qhi) at=120n
meas tran test_lo find v(qlo) at=280n
if first_hi > 0.5*supply
  set valid = 0
end
if first_lo > 0.5*supply
  set valid = 0
end
if test_hi > 0.5*supply
  set valid = 0
end
if test_lo > 0.5*supply
  set valid = 0
end

alterparam vhi = $hi_top
alterparam vlo = $lo_top
reset
tran 0.05n 310n 0 0.25n
meas tran supply find v(vdd) at=300n
meas tran test_hi find v(qhi) at=120n
meas tran test_lo find v(qlo) at=280n
if test_hi < 0.5*supply
  set valid = 0
end
if test_lo < 0.5*supply
  set valid = 0
end

* bisection, nine halvings leave 0.25 mV
repeat 9
  let hi_mid = 0.5*($hi_bottom + $hi_top)
  let lo_mid = 0.5*($lo_bottom + $lo_top)
  set hi_next = "$&hi_mid"
  set lo_next = "$&lo_mid"
  alterparam vhi = $hi_next
  alterparam vlo = $lo_next
  reset
  tran 0.05n 310n 0 0.25n
  meas tran supply find v(vdd) at=300n
  meas tran test_hi find v(qhi) at=120n
  meas tran test_lo find v(qlo) at=280n
  if test_hi > 0.5*supply
    set hi_top = $hi_next
  else
    set hi_bottom = $hi_next
  end
  if test_lo > 0.5*supply
    set lo_top = $lo_next
  else
    set lo_bottom = $lo_next
  end
end

if $valid = 1
  let hi_trip_mv = 500*($hi_bottom + $hi_top)
  let lo_trip_mv = 500*($lo_bottom + $lo_top)
  echo "hi_trip_mv = $&hi_trip_mv"
  echo "lo_trip_mv = $&lo_trip_mv"
else
  echo "quantizer_mc: a trip point lies outside its search window"
end
.endc
.end
