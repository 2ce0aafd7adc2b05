* loop1: differential and common-mode loop gain of OTA1 in both phases
* ============================================================================
* loop1.sp    OTA1 loop gains in its integrator network
* ============================================================================

* scripts/loop1_run.py puts the kit header, the cells and a copy of
* ktm_integrator1 ahead of this body. The copy, ktm_integrator1_break, has the
* gates of OTA1's input pair and tail cut from the summing nodes and from the
* CMFB node, and brings both sides of each cut out as ports.

* 1 Tohm from every node to ground gives the capacitor plates a DC path
.option rshunt=1e12 klu

* ----------------------------------------------------------------------------
* one copy of the integrator with its switches held in one phase
* ----------------------------------------------------------------------------

* The loop is broken at the OTA inputs (differential) and at the tail gate
* (common mode), with a voltage and a current injection at each break for
* Middlebrook's double-injection formula. The summing nodes and the CMFB node
* have no DC path through switched capacitors, so each gets its DC point from a
* servo through a 1 TH inductor, which is open at every analysis frequency.
.subckt loop1_copy vsup refp refn vcm ib1 ib2 ph1=1 ph2=0

* held clocks
VB1  b1vs  0 {ph1*(0.5+vdd)}
VB2  b2vs  0 {ph2*(0.5+vdd)}
VB1D b1ds  0 {ph1*(0.5+vdd)}
VB2D b2ds  0 {ph2*(0.5+vdd)}
VDPR dprs  0 {ph2*(1.1+vdd)}
VDNN dnns  0 {ph2*vdd}
RB1  b1vs  b1v    100
RB2  b2vs  b2v    100
RB1D b1ds  b1dv   100
RB2D b2ds  b2dv   100
RDPR dprs  dac_pr 100
RDNN dnns  dac_nn 100
RDNR dac_nr 0     100
RDPN dac_pn 0     100
RDZ  dac_z  0     100

* input legs, with a boosted NMOS for the input switch
VINP ins   0 0.8
RINP ins   inl    500
RINN ins   inr    500
VBIN bins  0 {ph1*(0.8+vdd)}
XSIP csbp bins inl 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XSIN csbn bins inr 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* integrator, cut at the breaks
XINT csbp csbn ctp ctn v1p v1n refp refn vcm ib1 ib2 b1v b2v
+ dac_pr dac_nr dac_pn dac_nn dac_z vsup 0 sxp gyp sxn gyn ctlx ctly ktm_integrator1_break

* differential break: voltage from x to y, current into x
VIP gyp sxp dc 0 ac 0
VIN gyn sxn dc 0 ac 0
IIP 0 sxp dc 0 ac 0
IIN 0 sxn dc 0 ac 0

* common-mode break at the tail gate
VIC ctly ctlx dc 0 ac 0
IIC 0 ctlx dc 0 ac 0

* DC servos
LSP v1p sxp 1e12
LSN v1n sxn 1e12
ECM ctls 0 vol='0.7 + 30*((v(v1p)+v(v1n))/2 - v(vcm))'
LCM ctls ctlx 1e12

* trim units on the top plates
VTAP taps 0 0.8
RTAP taps tap 1k
XCTP ctp tap sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
XCTN ctn tap sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94

* C21 of the second integrator, right plates on its virtual ground; the left
* plates take V1 through transmission gates in phase 2 and vcm in phase 1
VN2D n2ds  0 {(1-ph2)*vdd}
VN1D n1ds  0 {(1-ph1)*vdd}
RN2D n2ds  n2d 100
RN1D n1ds  n1d 100
XL2P c21p b2dv v1p 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL2N c21n b2dv v1n 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P c21p n2d v1p vsup sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2N c21n n2d v1n vsup sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XL1P c21p b1dv vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XL1N c21n b1dv vcm 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1P c21p n1d vcm vsup sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1N c21n n1d vcm vsup sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XC2P c21p g2p sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XC2N c21n g2n sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
XR2P g2p b2v vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR2N g2n b2v vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2P g2p b1v vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XQ2N g2n b1v vcm 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire estimates
CWCP c21p 0 15f
CWCN c21n 0 15f

.ends loop1_copy

* ----------------------------------------------------------------------------
* supplies, references and bias
* ----------------------------------------------------------------------------

VDD1 vdd1  0 {vdd}
VDD2 vdd2  0 {vdd}
VDDB vddb  0 {vdd}
VRP  refps 0 1.1
RRP  refps refp 5
VRN  refns 0 0.5
RRN  refns refn 5
VCM  vcms  0 0.98
RCM  vcms  vcm  5

* bias mirror standing in for ktm_bias
IBI  vddb nbias 10u
RBI  vddb nbias 10meg
XMB0 nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB1 ib1a  nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2 ib2a  nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3 ib1b  nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB4 ib2b  nbias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ----------------------------------------------------------------------------
* ktm_clocks copy with the gate loads of both integrators; its high levels
* replace the refn + VDD that the held copies start from
VPH1 ph1s  0 pulse(0 {vdd} 0        0.2n 0.2n 36.8625n 78.125n)
VPH2 ph2s  0 pulse(0 {vdd} 39.0625n 0.2n 0.2n 36.8625n 78.125n)
RPH1 ph1s  ph1 50
RPH2 ph2s  ph2 50
VQH  qhs   0 {vdd}
XCLK ph1 ph2 qhs qhs refn refp k1 k2 k1d k2d kb1v kb2v kb1d kb2dv
+ kdpr kdnr kdpn kdnn kdz kn1 kn2 kn1d kn2d vddb 0 ktm_clocks
CK1V kb1v  0 150f
CK2V kb2v  0 150f
CK1D kb1d  0 75f
CK2D kb2dv 0 60f
CKPR kdpr  0 65f
CKNR kdnr  0 65f

* the two phases
* ----------------------------------------------------------------------------

XP1 vdd1 refp refn vcm ib1a ib2a loop1_copy ph1=1 ph2=0
XP2 vdd2 refp refn vcm ib1b ib2b loop1_copy ph1=0 ph2=1

.save v(xp1.sxp) v(xp1.sxn) v(xp1.gyp) v(xp1.gyn) v(xp1.ctlx) v(xp1.ctly)
+ v(xp2.sxp) v(xp2.sxn) v(xp2.gyp) v(xp2.gyn) v(xp2.ctlx) v(xp2.ctly)
+ v(xp1.v1p) v(xp1.v1n) v(xp2.v1p) v(xp2.v1n)
+ i(v.xp1.vip) i(v.xp1.vin) i(v.xp1.vic) i(v.xp2.vip) i(v.xp2.vin) i(v.xp2.vic)
+ i(vdd1) i(vdd2)

.control
set num_threads=1
save v(kb1v) v(kb2v) v(kb1d) v(kb2dv) v(kdpr)
tran 0.2n 937.5n 0 0.2n
meas tran kl1v  find v(kb1v)  at=893.0n
meas tran kl2v  find v(kb2v)  at=932.0n
meas tran kl1d  find v(kb1d)  at=893.0n
meas tran kl2dv find v(kb2dv) at=932.0n
meas tran klpr  find v(kdpr)  at=932.0n
alter v.xp1.vb1  dc = $&kl1v
alter v.xp1.vb1d dc = $&kl1d
alter v.xp2.vb2  dc = $&kl2v
alter v.xp2.vb2d dc = $&kl2dv
alter v.xp2.vdpr dc = $&klpr
echo "b1v_high_v = $&kl1v"
echo "b2v_high_v = $&kl2v"
op
let ota_ua = -1e6*i(vdd2)
echo "ota_ua = $&ota_ua"

* differential, voltage injection
alter v.xp1.vip acmag=1
alter v.xp1.vin acmag=1
alter v.xp1.vin acphase=180
alter v.xp2.vip acmag=1
alter v.xp2.vin acmag=1
alter v.xp2.vin acphase=180
ac dec 40 1k 10g
let tv1 = -(v(xp1.sxp)-v(xp1.sxn))/(v(xp1.gyp)-v(xp1.gyn))
let tv2 = -(v(xp2.sxp)-v(xp2.sxn))/(v(xp2.gyp)-v(xp2.gyn))
let av2 = (v(xp2.v1p)-v(xp2.v1n))/(v(xp2.gyp)-v(xp2.gyn))

* differential, current injection
alter v.xp1.vip acmag=0
alter v.xp1.vin acmag=0
alter v.xp2.vip acmag=0
alter v.xp2.vin acmag=0
alter i.xp1.iip acmag=1
alter i.xp1.iin acmag=1
alter i.xp1.iin acphase=180
alter i.xp2.iip acmag=1
alter i.xp2.iin acmag=1
alter i.xp2.iin acphase=180
ac dec 40 1k 10g
let iy1 = i(v.xp1.vin) - i(v.xp1.vip)
let iy2 = i(v.xp2.vin) - i(v.xp2.vip)
let ti1 = (2 - iy1)/iy1
let ti2 = (2 - iy2)/iy2

* common mode, voltage injection
alter i.xp1.iip acmag=0
alter i.xp1.iin acmag=0
alter i.xp2.iip acmag=0
alter i.xp2.iin acmag=0
alter v.xp1.vic acmag=1
alter v.xp2.vic acmag=1
ac dec 40 1k 10g
let cv1 = -v(xp1.ctlx)/v(xp1.ctly)
let cv2 = -v(xp2.ctlx)/v(xp2.ctly)

* common mode, current injection
alter v.xp1.vic acmag=0
alter v.xp2.vic acmag=0
alter i.xp1.iic acmag=1
alter i.xp2.iic acmag=1
ac dec 40 1k 10g
let ci1 = (1 + i(v.xp1.vic))/(-i(v.xp1.vic))
let ci2 = (1 + i(v.xp2.vic))/(-i(v.xp2.vic))

* loop gains and margins, T = (Tv Ti - 1)/(Tv + Ti + 2)
let td1 = (ac1.tv1*ac2.ti1 - 1)/(ac1.tv1 + ac2.ti1 + 2)
let td2 = (ac1.tv2*ac2.ti2 - 1)/(ac1.tv2 + ac2.ti2 + 2)
let tc1 = (ac3.cv1*ci1 - 1)/(ac3.cv1 + ci1 + 2)
let tc2 = (ac3.cv2*ci2 - 1)/(ac3.cv2 + ci2 + 2)
let td1db = db(td1)
let td2db = db(td2)
let tc1db = db(tc1)
let tc2db = db(tc2)
let td1ph = 180/pi*cph(td1)
let td2ph = 180/pi*cph(td2)
let tc1ph = 180/pi*cph(tc1)
let tc2ph = 180/pi*cph(tc2)
meas ac fu1 when td1db=0 fall=1
meas ac fu2 when td2db=0 fall=1
meas ac fc1 when tc1db=0 fall=1
meas ac fc2 when tc2db=0 fall=1
meas ac ph1 find td1ph at=fu1
meas ac ph2 find td2ph at=fu2
meas ac pc1 find tc1ph at=fc1
meas ac pc2 find tc2ph at=fc2
let pm1 = 180 + ph1
let pm2 = 180 + ph2
let cm1 = 180 + pc1
let cm2 = 180 + pc2
let pm_deg = (pm1 + pm2 - abs(pm1 - pm2))/2
let cm_pm_deg = (cm1 + cm2 - abs(cm1 - cm2))/2
let ugf_mhz = fu2/1e6
let av2db = db(ac1.av2)
let gain_db = av2db[0]
echo "pm1_deg = $&pm1"
echo "pm2_deg = $&pm2"
echo "cm_pm1_deg = $&cm1"
echo "cm_pm2_deg = $&cm2"
let ugf1_mhz = fu1/1e6
echo "ugf1_mhz = $&ugf1_mhz"
let cm_ugf2_mhz = fc2/1e6
echo "cm_ugf2_mhz = $&cm_ugf2_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "gain_db = $&gain_db"
.endc

.end
