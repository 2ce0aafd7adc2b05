* settle: first integrator settling after full-scale DAC steps
* ============================================================================
* settle.sp    first-integrator settling after full-scale DAC steps
* ============================================================================

* 1 Tohm from every node to ground gives the capacitor plates a DC path
.option rshunt=1e12

* ----------------------------------------------------------------------------
* supplies, references and bias
* ----------------------------------------------------------------------------

VDD  vdd   0 {vdd}
VDDB vddb  0 {vdd}
VRP  refps 0 1.1
RRP  refps refp 5
VRN  refns 0 0.5
RRN  refns refn 5
CRP  refp  0 10p
CRN  refn  0 10p

* vcm and tap 8 as the divider presents them, decoupled
VCM  vcms  0 0.98
RCM  vcms  vcm 4.8k
CCM  vcm   0 5p
VT8  t8s   0 0.82
RT8  t8s   t8  4.8k
CT8  t8    0 1.8p

* bias mirror standing in for ktm_bias
IBI  vddb nbias 10u
RBI  vddb nbias 10meg
XMB0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 ib1   nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 ib2   nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* clocks
* ----------------------------------------------------------------------------

* 78.125 ns period, phase 1 rises at 1 ns and phase 2 at 40.0625 ns, delayed
* copies 0.5 ns later, boosted phases at refn + vdd
VP1D p1ds  0 pulse(0 {vdd}      1.5n     0.2n 0.2n 36.8625n 78.125n)
VB1  b1vs  0 pulse(0 {0.5+vdd} 1n       0.2n 0.2n 36.8625n 78.125n)
VB2  b2vs  0 pulse(0 {0.5+vdd} 40.0625n 0.2n 0.2n 36.8625n 78.125n)
VB1D b1ds  0 pulse(0 {0.5+vdd} 1.5n     0.2n 0.2n 36.8625n 78.125n)
VB2D b2ds  0 pulse(0 {0.5+vdd} 40.5625n 0.2n 0.2n 36.8625n 78.125n)
VP2U p2u   0 pulse(0 1          40.5625n 0.2n 0.2n 36.8625n 78.125n)
RP1D p1ds  p1d  100
RB1  b1vs  b1v  100
RB2  b2vs  b2v  100
RB1D b1ds  b1dv 100
RB2D b2ds  b2dv 100

* DAC levels by cycle: 0 for cycles 0 to 9, then -1, +1, +1, -1, then 0.
* Each level changes 1.5 ns after phase 1 rises, while the DAC gates are low.
VLP levp 0 pwl(0 0 861.875n 0 862.075n 1 1018.125n 1 1018.325n 0)
VLN levn 0 pwl(0 0 783.75n 0 783.95n 1 861.875n 1 862.075n 0 1018.125n 0 1018.325n 1 1096.25n 1 1096.45n 0)
VLZ levz 0 pwl(0 1 783.75n 1 783.95n 0 1096.25n 0 1096.45n 1)
BDPR dprs 0 v = v(p2u)*v(levp)*(1.1+{vdd})
BDNR dnrs 0 v = v(p2u)*v(levn)*(1.1+{vdd})
BDPN dpns 0 v = v(p2u)*v(levn)*{vdd}
BDNN dnns 0 v = v(p2u)*v(levp)*{vdd}
BDZ  dzs  0 v = v(p2u)*v(levz)*(0.5+{vdd})
RDPR dprs dac_pr 100
RDNR dnrs dac_nr 100
RDPN dpns dac_pn 100
RDNN dnns dac_nn 100
RDZ  dzs  dac_z  100

* ----------------------------------------------------------------------------
* input, integrator and its loads
* ----------------------------------------------------------------------------

* input held at 0 V differential, 0.8 V common mode, each leg through 500 ohm
VIN  ins 0 0.8
RINP ins inp 500
RINN ins inn 500
XBS  inp inn csbp csbn p1d vdd 0 ktm_bootstrap

XI1 csbp csbn ctp ctn v1p v1n refp refn vcm ib1 ib2
+ b1v b2v dac_pr dac_nr dac_pn dac_nn dac_z vdd 0 ktm_integrator1

* trim units, bottom plates held at tap 8
XCTP ctp t8 sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
XCTN ctn t8 sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94

* C21 of the second integrator, right plates on vcm for its virtual ground
XL2P c21p b2dv v1p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2N c21n b2dv v1n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1S c21p b1dv c21n 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XC2P c21p g2p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XC2N c21n g2n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XR2P g2p b2v vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2N g2n b2v vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2P g2p b1v vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2N g2n b1v vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
CWCP c21p 0 15f
CWCN c21n 0 15f
CWB1 b1v  0 30f
CWB2 b2v  0 30f

* The summing nodes and the CMFB node float through switched capacitors, so
* they start from values near their steady state and ten idle cycles follow.
.ic v(xi1.sump)=0.98 v(xi1.sumn)=0.98 v(v1p)=0.98 v(v1n)=0.98 v(xi1.ctl)=0.69

.save v(v1p) v(v1n) v(xi1.sump) v(xi1.sumn)

.control
set num_threads=1
tran 0.02n 1130n 0 0.05n
let v1d = v(v1p) - v(v1n)

* each step from the rising edge of phase 2 to the end of phase 2
let tper = 78.125e-9

let ts = 10*tper + 40.1625e-9
let te = 10*tper + 76.9e-9
let tb = 10*tper + 39.5e-9
meas tran start_up find v1d at=$&tb
meas tran final_up find v1d at=$&te
let err = abs(v1d - final_up) - 1e-3*abs(final_up - start_up)
meas tran last_up when err=0 cross=last from=$&ts to=$&te
let settle_up = (last_up - ts)*1e9

let ts = 11*tper + 40.1625e-9
let te = 11*tper + 76.9e-9
let tb = 11*tper + 39.5e-9
meas tran start_back_down find v1d at=$&tb
meas tran final_back_down find v1d at=$&te
let err = abs(v1d - final_back_down) - 1e-3*abs(final_back_down - start_back_down)
meas tran last_back_down when err=0 cross=last from=$&ts to=$&te
let settle_back_down = (last_back_down - ts)*1e9

let ts = 12*tper + 40.1625e-9
let te = 12*tper + 76.9e-9
let tb = 12*tper + 39.5e-9
meas tran start_down find v1d at=$&tb
meas tran final_down find v1d at=$&te
let err = abs(v1d - final_down) - 1e-3*abs(final_down - start_down)
meas tran last_down when err=0 cross=last from=$&ts to=$&te
let settle_down = (last_down - ts)*1e9

let ts = 13*tper + 40.1625e-9
let te = 13*tper + 76.9e-9
let tb = 13*tper + 39.5e-9
meas tran start_back_up find v1d at=$&tb
meas tran final_back_up find v1d at=$&te
let err = abs(v1d - final_back_up) - 1e-3*abs(final_back_up - start_back_up)
meas tran last_back_up when err=0 cross=last from=$&ts to=$&te
let settle_back_up = (last_back_up - ts)*1e9

* worst of the four
let settle_ns = settle_up
let v1_step_mv = 1000*abs(final_up - start_up)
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
echo "settle_up_ns = $&settle_up"
echo "settle_back_down_ns = $&settle_back_down"
echo "settle_down_ns = $&settle_down"
echo "settle_back_up_ns = $&settle_back_up"
echo "settle_ns = $&settle_ns"
echo "v1_step_mv = $&v1_step_mv"
.endc

.end
