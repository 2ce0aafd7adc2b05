branches testbench: second integrator, one cycle per branch, then overdrive
* ============================================================================
* branches.sp    branch signs, gains and output limit of integrator 2
* ============================================================================

.param period = 78.125n
.param half   = {period/2}
.param high   = 36.66n
.param hiv    = {0.5+vdd}
.param hit    = {0.5+vdd}
.param hir    = {1.1+vdd}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vsup   vdds  0     {vdd}
rsup   vdds  vdd   5
rvss   vss   0     5
vrefp  refps 0     1.1
rrefp  refps refp  5
vrefn  refns 0     0.5
rrefn  refns refn  5
vvcm   vcms  0     0.98
rvcm   vcms  vcm   5

* stand-in for the bias block
iref   vdd   nref  10u
rref   vdd   nref  10meg
xmr    nref  nref  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3    ib3   nref  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4    ib4   nref  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------
vsel1  sel1  0 pulse(0 1 0            0.2n 0.2n {high} {period})
vsel2  sel2  0 pulse(0 1 {half}       0.2n 0.2n {high} {period})
vsel1d sel1d 0 pulse(0 1 0.5n         0.2n 0.2n {high} {period})
vsel2d sel2d 0 pulse(0 1 {half+0.5n}  0.2n 0.2n {high} {period})

* DAC level of each cycle (+1, -1 or 0), changed while phase 1 is high
vlvp   lvp    0 pwl(0n 0 1484.38n 0 1484.58n 1 1562.5n 1 1562.7n 0)
vlvm   lvm    0 pwl(0n 0 1640.62n 0 1640.83n 1)
vlvz   lvz    0 pwl(0n 1 1484.38n 1 1484.58n 0 1562.5n 0 1562.7n 1 1640.62n 1 1640.83n 0)

bb1v   cb1v  0 v = v(sel1)  * {hiv}
bb2v   cb2v  0 v = v(sel2)  * {hiv}
bb1d   cb1d  0 v = v(sel1d) * {hit}
bb2dv  cb2dv 0 v = v(sel2d) * {hiv}
bdpr   cdpr  0 v = v(sel2d) * v(lvp) * {hir}
bdnr   cdnr  0 v = v(sel2d) * v(lvm) * {hir}
bdpn   cdpn  0 v = v(sel2d) * v(lvm) * {vdd}
bdnn   cdnn  0 v = v(sel2d) * v(lvp) * {vdd}
bdz    cdz   0 v = v(sel2d) * v(lvz) * {hit}
rb1v   cb1v  b1v    100
rb2v   cb2v  b2v    100
rb1d   cb1d  b1d    100
rb2dv  cb2dv b2dv   100
rdpr   cdpr  dac_pr 100
rdnr   cdnr  dac_nr 100
rdpn   cdpn  dac_pn 100
rdnn   cdnn  dac_nn 100
rdz    cdz   dac_z  100

* ----------------------------------------------------------------------------
* V1 and U, one branch at a time
* ----------------------------------------------------------------------------
* V1 is +0.1 V in cycle 17, U is +0.1 V in cycle 18 and the DAC is at +1 in cycle 19.
* From cycle 21 on, U = +0.6 V and the DAC at -1 overdrive the integrator.
vv1d   v1d    0 pwl(0n 0 1328.12n 0 1328.33n 0.05 1406.25n 0.05 1406.45n 0)
vud    ud     0 pwl(0n 0 1406.25n 0 1406.45n 0.05 1484.38n 0.05 1484.58n 0 1640.62n 0 1640.83n 0.3)
bv1p   v1ps  0  v = 0.98 + v(v1d)
bv1n   v1ns  0  v = 0.98 - v(v1d)
rv1p   v1ps  v1p  300
rv1n   v1ns  v1n  300
bup    ups   0  v = 0.8 + v(ud)
bun    uns   0  v = 0.8 - v(ud)
rup    ups   inp  500
run    uns   inn  500

* bootstrapped switch stand-in, gate at the input plus VDD in phase 2
bgp    cgp   0 v = v(sel2d) * (v(inp) + {vdd})
bgn    cgn   0 v = v(sel2d) * (v(inn) + {vdd})
rgp    cgp   gp   100
rgn    cgn   gn   100
xbp    inp   gp   cffp vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6
xbn    inn   gn   cffn vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.6 ps=20.6

* ----------------------------------------------------------------------------
* Second integrator and its quantizer load
* ----------------------------------------------------------------------------
* The cell is built from its two parts so that the summing nodes and the
* common-mode gate can be given an operating point through 1 Gohm, which is open
* over this run.
.include $ROOT/cells/ktm_integrator2.spice
xnet  v1p v1n cffp cffn sa sb v2p v2n refp refn vcm b1v b2v b1d b2dv b1d
+     dac_pr dac_nr dac_pn dac_nn dac_z vdd vss ktm_integrator2_network
xota  sa sb v2p v2n cmfb cmfb ga gb vbn refp refn vcm ib3 ib4 b1v b2v vdd vss ktm_integrator2_ota
cwb1v b1v  vss 15f
cwb2v b2v  vss 15f
cq    v2p  vss 20f
cqn   v2n  vss 20f
rha   v2p  sa   1e9
rhb   v2n  sb   1e9
ecmh  cmx  0    vbn 0 1
rcmh  cmx  cmfb 1e9

.control
set num_threads=1
save v(v2p) v(v2n) v(ga) v(gb) v(sa) v(sb)
tran 0.1n 2265.62n 0 0.2n
let v2 = v(v2p) - v(v2n)

* V2 at the end of phase 2 of cycles 15 to 20
meas tran v5  find v2 at=1248.88n
meas tran v6  find v2 at=1327n
meas tran v7  find v2 at=1405.12n
meas tran v8  find v2 at=1483.25n
meas tran v9  find v2 at=1561.38n
meas tran v10 find v2 at=1639.5n
let drift = ((v6 - v5) + (v10 - v9))/2
let gain_c21 = (v7 - v6 - drift)/(0.1*4/15)
let gain_cff = (v8 - v7 - drift)/(0.1*2/15)
let gain_cd2 = (v9 - v8 - drift)/(-0.6*2/15)
let sign_errors = 0
if gain_c21 < 0
  let sign_errors = sign_errors + 1
end
if gain_cff < 0
  let sign_errors = sign_errors + 1
end
if gain_cd2 < 0
  let sign_errors = sign_errors + 1
end
let drift_mv = 1000*drift
echo "drift_mv = $&drift_mv"
echo "gain_c21 = $&gain_c21"
echo "gain_cff = $&gain_cff"
echo "gain_cd2 = $&gain_cd2"
echo "sign_errors = $&sign_errors"

* overdrive from cycle 21
let v2abs = abs(v2)
meas tran v2max max v2abs from=1640.62n to=2265.62n
let v2_limit_mv = 1000*v2max
echo "v2_limit_mv = $&v2_limit_mv"
.endc
.end
