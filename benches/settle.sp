* settle: first integrator settling after DAC and full-scale steps
* ============================================================================
* settle.sp    first-integrator settling with the trim DAC in place
* ============================================================================

* The capacitor plates that only switches reach have no DC path for the
* operating point; 1 Tohm to ground gives them one and moves nothing in 3 us.
.option rshunt=1e12 klu

* ----------------------------------------------------------------------------
* Cycle starts
* ----------------------------------------------------------------------------

* Cycles 0 to 3 are lead-in. In each measured cycle (4 to 9) phase 2 is held
* for another 150 ns, so that the settled V1 is read and not assumed.
.param period = 78.125n
.param extra  = 150n
.param c4 = {4*period}
.param c5 = {c4 + period + extra}
.param c6 = {c5 + period + extra}
.param c7 = {c6 + period + extra}
.param c8 = {c7 + period + extra}
.param c9 = {c8 + period + extra}

* trim code on the pins, set for each run by the control block
.param k5 = 1 k4 = 0 k3 = 0 k2 = 0 k1 = 0 k0 = 0

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

VDD  vdds  0 {vdd}
RDD  vdds  vdd 0.2
VRP  refps 0 1.1
RRP  refps refp 5
VRN  refns 0 0.5
RRN  refns refn 5

VBS  vbs   0 {vdd}
IBI  vbs  ibias 10u
RBI  vbs  ibias 10meg
XBI  ibias ib1 ib2 ib3 ib4 ib5 vdd 0 ktm_bias

* ----------------------------------------------------------------------------
* Clocks: 2 ns gaps at half swing, 0.2 ns edges
* ----------------------------------------------------------------------------

VP1 phi1s 0 pwl(
+ 0 0 0.2n {vdd} 37.0625n {vdd} 37.2625n 0
+ {period} 0 {period+0.2n} {vdd} {period+37.0625n} {vdd} {period+37.2625n} 0
+ {2*period} 0 {2*period+0.2n} {vdd} {2*period+37.0625n} {vdd} {2*period+37.2625n} 0
+ {3*period} 0 {3*period+0.2n} {vdd} {3*period+37.0625n} {vdd} {3*period+37.2625n} 0
+ {c4} 0 {c4+0.2n} {vdd} {c4+37.0625n} {vdd} {c4+37.2625n} 0
+ {c5} 0 {c5+0.2n} {vdd} {c5+37.0625n} {vdd} {c5+37.2625n} 0
+ {c6} 0 {c6+0.2n} {vdd} {c6+37.0625n} {vdd} {c6+37.2625n} 0
+ {c7} 0 {c7+0.2n} {vdd} {c7+37.0625n} {vdd} {c7+37.2625n} 0
+ {c8} 0 {c8+0.2n} {vdd} {c8+37.0625n} {vdd} {c8+37.2625n} 0
+ {c9} 0 {c9+0.2n} {vdd} {c9+37.0625n} {vdd} {c9+37.2625n} 0)
VP2 phi2s 0 pwl(
+ 0 0 39.0625n 0 39.2625n {vdd} 76.125n {vdd} 76.325n 0
+ {period+39.0625n} 0 {period+39.2625n} {vdd} {period+76.125n} {vdd} {period+76.325n} 0
+ {2*period+39.0625n} 0 {2*period+39.2625n} {vdd} {2*period+76.125n} {vdd} {2*period+76.325n} 0
+ {3*period+39.0625n} 0 {3*period+39.2625n} {vdd} {3*period+76.125n} {vdd} {3*period+76.325n} 0
+ {c4+39.0625n} 0 {c4+39.2625n} {vdd} {c4+extra+76.125n} {vdd} {c4+extra+76.325n} 0
+ {c5+39.0625n} 0 {c5+39.2625n} {vdd} {c5+extra+76.125n} {vdd} {c5+extra+76.325n} 0
+ {c6+39.0625n} 0 {c6+39.2625n} {vdd} {c6+extra+76.125n} {vdd} {c6+extra+76.325n} 0
+ {c7+39.0625n} 0 {c7+39.2625n} {vdd} {c7+extra+76.125n} {vdd} {c7+extra+76.325n} 0
+ {c8+39.0625n} 0 {c8+39.2625n} {vdd} {c8+extra+76.125n} {vdd} {c8+extra+76.325n} 0
+ {c9+39.0625n} 0 {c9+39.2625n} {vdd} {c9+extra+76.125n} {vdd} {c9+extra+76.325n} 0)
RP1 phi1s phi1 50
RP2 phi2s phi2 50

* ----------------------------------------------------------------------------
* DAC levels and input
* ----------------------------------------------------------------------------

* Levels by cycle: 0 in cycles 0 to 3, then +1, -1, +1, -1, -1, +1. Each level
* changes 10 ns into phase 1, as the latches do.
VQH qhs 0 pwl(0 0 {c4+10n} 0 {c4+10.2n} {vdd} {c5+10n} {vdd} {c5+10.2n} 0
+ {c6+10n} 0 {c6+10.2n} {vdd} {c7+10n} {vdd} {c7+10.2n} 0 {c9+10n} 0 {c9+10.2n} {vdd})
VQL qls 0 pwl(0 {vdd} {c5+10n} {vdd} {c5+10.2n} 0 {c6+10n} 0 {c6+10.2n} {vdd}
+ {c7+10n} {vdd} {c7+10.2n} 0 {c9+10n} 0 {c9+10.2n} {vdd})
RQH qhs qhi 1k
RQL qls qlo 1k

* U is +0.6 V in cycle 5 and -0.6 V in cycle 6, against the opposite level,
* so V1 steps by 0.6 V from -0.3 to +0.3 V and back, the ends of its range in
* operation. In cycles 4, 7, 8 and 9 U is 0 and the DAC alone steps V1 by
* 0.3 V, from 0 to each end and back. V2 then stays within 0.16 V of zero. U
* changes 2 ns into phase 1 of the cycle that samples it. A step in phase 2
* would reach V1 through Cff and C21 while V1 settles, which no input slower
* than the clock does (a full-scale tone moves at most 9 mV a cycle).
VUD ud 0 pwl(0 0 {c5+2n} 0 {c5+2.2n} 0.3 {c6+2n} 0.3 {c6+2.2n} -0.3
+ {c7+2n} -0.3 {c7+2.2n} 0)
BUP  ups 0 v = 0.8 + v(ud)
BUN  uns 0 v = 0.8 - v(ud)
RINP ups inp 500
RINN uns inn 500
XBS1 inp inn csbp csbn p1d vdd 0 ktm_bootstrap
XBS2 inp inn cffp cffn p2d vdd 0 ktm_bootstrap

* ----------------------------------------------------------------------------
* Static pins of the trim DAC
* ----------------------------------------------------------------------------

VC5 c5s 0 {k5*vdd}
VC4 c4s 0 {k4*vdd}
VC3 c3s 0 {k3*vdd}
VC2 c2s 0 {k2*vdd}
VC1 c1s 0 {k1*vdd}
VC0 c0s 0 {k0*vdd}
RC5 c5s c5 1k
RC4 c4s c4 1k
RC3 c3s c3 1k
RC2 c2s c2 1k
RC1 c1s c1 1k
RC0 c0s c0 1k
VLO los 0 0
VHI his 0 {vdd}
REN los trim_en 1k

* search inputs held at code 32, as the top level ties them
RS5 his s5 1k
RS4 los s4 1k
RS3 los s3 1k
RS2 los s2 1k
RS1 los s1 1k
RS0 los s0 1k

* ----------------------------------------------------------------------------
* First integrator, its trim DAC and its loads
* ----------------------------------------------------------------------------

XCLK phi1 phi2 qhi qlo refn refp p1 p2 p1d p2d b1v b2v b1d b2dv
+ dac_pr dac_nr dac_pn dac_nn dac_z n1 n2 n1d n2d vdd 0 ktm_clocks

XI1 csbp csbn ctp ctn v1p v1n refp refn vcm ib1 ib2
+ b1v b2v dac_pr dac_nr dac_pn dac_nn dac_z vdd 0 ktm_integrator1

XTR refp refn t1 vcm t13 ctp ctn p1d trim_en c5 c4 c3 c2 c1 c0
+ s5 s4 s3 s2 s1 s0 vdd 0 ktm_trim_dac

* second integrator with its quantizer, as the modulator connects them
XI2 v1p v1n cffp cffn v2p v2n refp refn vcm ib3 ib4 b1v b2v b1d b2dv b1d n1 n2 n1d n2d
+ dac_pr dac_nr dac_pn dac_nn dac_z vdd 0 ktm_integrator2
XQ  v2p v2n vcm t13 p1 ib5 qho qlo2 vdd 0 ktm_quantizer
CQH qho  0 50f
CQL qlo2 0 50f

* wire estimates between blocks, as in the top level
CWV1P v1p    0 20f
CWV1N v1n    0 20f
CWV2P v2p    0 15f
CWV2N v2n    0 15f
CWCSP csbp   0 15f
CWCSN csbn   0 15f
CWCFP cffp   0 15f
CWCFN cffn   0 15f
CWB1  b1v    0 30f
CWB2  b2v    0 30f
CWB1D b1d    0 25f
CWB2D b2dv   0 20f
CWDPR dac_pr 0 20f
CWDNR dac_nr 0 20f
CWDPN dac_pn 0 20f
CWDNN dac_nn 0 20f
CWDZ  dac_z  0 20f
CWP1  p1     0 15f
CWP1D p1d    0 25f
CWP2D p2d    0 25f
CWN1  n1     0 15f
CWN2  n2     0 15f
CWN1D n1d    0 15f
CWN2D n2d    0 15f

.ic v(xi1.sump)=0.98 v(xi1.sumn)=0.98 v(v1p)=0.98 v(v1n)=0.98 v(xi1.ctl)=0.69
+ v(xi2.sa)=0.98 v(xi2.sb)=0.98

.save v(v1p) v(v1n)

.control
set num_threads=1

let period = 78.125e-9
let extra = 150e-9
let cstart = vector(10)
let cstart[4] = 4*period
let k = 5
while k < 10
  let cstart[k] = cstart[k-1] + period + extra
  let k = k + 1
end
let tstop = cstart[9] + period + extra - 1e-9

* cases by cycle: 5 and 6 full scale, the others the DAC alone
let settle_dac_ns = 0
let settle_full_ns = 0
let dac_step_min_mv = 1e6
let full_step_min_mv = 1e6

foreach code 32 0 63
  if $code = 32
    alterparam k5=1
    alterparam k4=0
    alterparam k3=0
    alterparam k2=0
    alterparam k1=0
    alterparam k0=0
  end
  if $code = 0
    alterparam k5=0
    alterparam k4=0
    alterparam k3=0
    alterparam k2=0
    alterparam k1=0
    alterparam k0=0
  end
  if $code = 63
    alterparam k5=1
    alterparam k4=1
    alterparam k3=1
    alterparam k2=1
    alterparam k1=1
    alterparam k0=1
  end
  reset
  tran 0.02n $&tstop 0 0.1n
  let v1d = v(v1p) - v(v1n)
  let dac_ns = 0
  let full_ns = 0

  let k = 4
  while k < 10
    * from phase 2's half-swing point to 1 ns before the held phase 2 ends
    let tb = cstart[k] + 38.5e-9
    let ts = cstart[k] + 39.1625e-9
    let te = cstart[k] + extra + 75.1e-9
    meas tran v1_start find v1d at=$&tb
    meas tran v1_final find v1d at=$&te
    let step_mv = 1000*abs(v1_final - v1_start)
    let err = abs(v1d - v1_final) - 1e-6*step_mv
    meas tran last_over when err=0 cross=last from=$&ts to=$&te
    let case_ns = (last_over - ts)*1e9
    echo "settle_code{$code}_cycle{$&k}_ns = $&case_ns"
    echo "step_code{$code}_cycle{$&k}_mv = $&step_mv"
    if (k = 5) | (k = 6)
      if case_ns > full_ns
        let full_ns = case_ns
      end
      if step_mv < full_step_min_mv
        let full_step_min_mv = step_mv
      end
    else
      if case_ns > dac_ns
        let dac_ns = case_ns
      end
      if step_mv < dac_step_min_mv
        let dac_step_min_mv = step_mv
      end
    end
    let k = k + 1
  end

  echo "settle_dac_code{$code}_ns = $&dac_ns"
  echo "settle_full_code{$code}_ns = $&full_ns"
  if dac_ns > settle_dac_ns
    let settle_dac_ns = dac_ns
  end
  if full_ns > settle_full_ns
    let settle_full_ns = full_ns
  end
  destroy all
end

* worst of each kind and of every case, and the smallest step of each kind
let settle_ns = settle_dac_ns
if settle_full_ns > settle_ns
  let settle_ns = settle_full_ns
end
echo "settle_dac_ns = $&settle_dac_ns"
echo "settle_full_ns = $&settle_full_ns"
echo "settle_ns = $&settle_ns"
echo "dac_step_min_mv = $&dac_step_min_mv"
echo "smallest_step_mv = $&full_step_min_mv"
.endc

.end
