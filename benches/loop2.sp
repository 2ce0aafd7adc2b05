loop2 testbench: OTA2 loop gain in the second integrator
* ============================================================================
* loop2.sp    OTA2 differential and common-mode loop gain
* ============================================================================

.option klu
.param period = 78.125n
.param half   = {period/2}
.param high   = 36.66n
.param hiv    = {0.5+vdd}
.param hit    = {0.5+vdd}

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------
vsup   vdds  0     {vdd}
rsup   vdds  vdd   5
vsupo  vddos 0     {vdd}
rsupo  vddos vddo  5
rvss   vss   0     5
vrefp  refps 0     1.1
rrefp  refps refp  5
vrefn  refns 0     0.5
rrefn  refns refn  5
vvcm   vcms  0     0.98
rvcm   vcms  vcm   5
vt13   t13s  0     1.02
rt13   t13s  t13   4.8k
ct13   t13   vss   1.8p

* stand-in for the bias block
iref   vdd   nref  10u
rref   vdd   nref  10meg
xmr    nref  nref  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3    ib3   nref  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4    ib4   nref  vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5    ib5   nref  vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Phase selects
* ----------------------------------------------------------------------------
* The dc values hold one phase for the AC runs, the pulses run the transient.
vsel1  sel1  0 dc 0 pulse(0 1 0            0.2n 0.2n {high} {period})
vsel2  sel2  0 dc 0 pulse(0 1 {half}       0.2n 0.2n {high} {period})
vsel1d sel1d 0 dc 0 pulse(0 1 0.5n         0.2n 0.2n {high} {period})
vsel2d sel2d 0 dc 0 pulse(0 1 {half+0.5n}  0.2n 0.2n {high} {period})

* Boosted high levels start at refn + VDD and are replaced by the levels that
* ktm_clocks delivers at this corner, read from its own copy below.
vlb1v  lb1v  0 {hiv}
vlb2v  lb2v  0 {hiv}
vlb1d  lb1d  0 {hit}
vlb2dv lb2dv 0 {hiv}
vlbz   lbz   0 {hit}
bb1v   cb1v  0 v = v(sel1)  * v(lb1v)
bb2v   cb2v  0 v = v(sel2)  * v(lb2v)
bb1d   cb1d  0 v = v(sel1d) * v(lb1d)
bb2dv  cb2dv 0 v = v(sel2d) * v(lb2dv)
bdz    cdz   0 v = v(sel2d) * v(lbz)
bp1    cp1   0 v = v(sel1)  * {vdd}
bn1    cn1   0 v = (1 - v(sel1))  * {vdd}
bn2    cn2   0 v = (1 - v(sel2))  * {vdd}
bn1d   cn1d  0 v = (1 - v(sel1d)) * {vdd}
bn2d   cn2d  0 v = (1 - v(sel2d)) * {vdd}
rn1    cn1   n1    100
rn2    cn2   n2    100
rn1d   cn1d  n1d   100
rn2d   cn2d  n2d   100

* ktm_clocks copy with the gate loads of both integrators, for its high levels
vph1   ph1s  0 pulse(0 {vdd} 0        0.2n 0.2n 36.8625n {period})
vph2   ph2s  0 pulse(0 {vdd} {half}   0.2n 0.2n 36.8625n {period})
rph1   ph1s  ph1 50
rph2   ph2s  ph2 50
xclk   ph1 ph2 0 vdd refn refp k1 k2 k1d k2d kb1v kb2v kb1d kb2dv
+      kdpr kdnr kdpn kdnn kdz kn1 kn2 kn1d kn2d vdd 0 ktm_clocks
ck1v   kb1v  0 150f
ck2v   kb2v  0 150f
ck1d   kb1d  0 75f
ck2dv  kb2dv 0 60f
ckdz   kdz   0 65f
rb1v   cb1v  b1v   100
rb2v   cb2v  b2v   100
rb1d   cb1d  b1d   100
rb2dv  cb2dv b2dv  100
rdz    cdz   dac_z 100
rp1    cp1   p1    100
rdpr   dac_pr vss  100
rdnr   dac_nr vss  100
rdpn   dac_pn vss  100
rdnn   dac_nn vss  100

* ----------------------------------------------------------------------------
* Sources feeding the branches
* ----------------------------------------------------------------------------
* V1 comes from OTA1 and the feed-forward plates from the input through the
* bootstrapped switch (500 ohm source and 200 ohm switch).
vv1    v1s   0     0.98
rv1p   v1s   v1p   300
rv1n   v1s   v1n   300
vu     us    0     0.8
rcffp  us    cffp  700
rcffn  us    cffn  700

* ----------------------------------------------------------------------------
* Second integrator opened at the OTA inputs and at the common-mode gate
.include $ROOT/cells/ktm_integrator2.spice
* ----------------------------------------------------------------------------
xnet  v1p v1n cffp cffn san sbn v2p v2n refp refn vcm b1v b2v b1d b2dv b1d n1 n2 n1d n2d
+     dac_pr dac_nr dac_pn dac_nn dac_z vdd vss ktm_integrator2_network
xota  sao sbo v2p v2n cmn cmg ga gb gda gdb vbn refp refn vcm ib3 ib4 b1v b2v n1 n2 vddo vss ktm_integrator2_ota
xq    v2p v2n vcm t13 p1 ib5 qhi qlo vdd vss ktm_quantizer
cqhi  qhi  vss 60f
cqlo  qlo  vss 60f
cwb1v b1v  vss 15f
cwb2v b2v  vss 15f

* loop probes, voltage in series and current into the driving side
vpa   sao  san  dc 0 ac 0
vpb   sbo  sbn  dc 0 ac 0
ipa   0    san  dc 0 ac 0
ipb   0    sbn  dc 0 ac 0
vpc   cmg  cmn  dc 0 ac 0
ipc   0    cmn  dc 0 ac 0

* The integrator has no DC feedback and the common-mode capacitors float, so the
* operating point is held through 1 Gohm resistors, which are open at every AC
* frequency of interest and over the short transient run. The common-mode gate is
* held at the steady state of the switched-capacitor loop, where each refresh
* capacitor carries vcm - vbn. Inductors in place of the resistors stall the
* transient run.
rla   v2p  san  1e9
rlb   v2n  sbn  1e9
bcm   cmdc 0    v = v(vbn) + 0.5*(v(v2p) + v(v2n)) - v(vcm)
rcmh  cmdc cmn  1e9

* The clamp and detector gates are refreshed only by switching, so in a static
* operating point they would float up to the PMOS well. They are held through
* 1 Gohm at the tie voltages that the transient run reaches, so the AC runs
* include the clamp and detector loads. The detector holds are plain sources on
* the outputs, because behavioural ones stopped the transient run on a too-small
* time step at ss_hot. Plain sources for the clamp holds as well stopped it at
* ss_hot on the cells of a later release, so the clamp holds stay behavioural.
vtie  tie  0    0
bgah  gadc 0    v = v(v2p) + v(tie)
bgbh  gbdc 0    v = v(v2n) + v(tie)
rgah  gadc ga   1e9
rgbh  gbdc gb   1e9
vgdah gdadc v2p dc 0
vgdbh gdbdc v2n dc 0
rgdah gdadc gda 1e9
rgdbh gdbdc gdb 1e9

.control
set num_threads=1
save v(san) v(sbn) v(sao) v(sbo) v(cmn) v(cmg) v(v2p) v(v2n) v(vbn) v(ga) v(gb) v(gda) v(gdb) i(vpa) i(vpb) i(vpc) i(vsupo) v(kb1v) v(kb2v) v(kb1d) v(kb2dv) v(kdz)

* operating point in the real switching, 12 cycles
* levels of the clocks copy at the end of each phase, then the run again with them
tran 0.2n 937.5n 0 0.2n
meas tran kl1v  find v(kb1v)  at=893.0n
meas tran kl2v  find v(kb2v)  at=932.0n
meas tran kl1d  find v(kb1d)  at=893.0n
meas tran kl2dv find v(kb2dv) at=932.0n
meas tran kldz  find v(kdz)   at=932.0n
alter vlb1v  dc = $&kl1v
alter vlb2v  dc = $&kl2v
alter vlb1d  dc = $&kl1d
alter vlb2dv dc = $&kl2dv
alter vlbz   dc = $&kldz
let b1v_high_v = kl1v
let b2v_high_v = kl2v
echo "b1v_high_v = $&b1v_high_v"
echo "b2v_high_v = $&b2v_high_v"
tran 0.2n 937.5n 0 0.2n
let vic = 0.5*(v(sao) + v(sbo))
let voc = 0.5*(v(v2p) + v(v2n))
meas tran vin_cm find vic at=936n
meas tran vout_cm find voc at=936n
meas tran iota avg i(vsupo) from=781.25n to=937.5n
let vtg = 0.5*(v(ga) - v(v2p) + v(gb) - v(v2n))
meas tran vtie find vtg at=936n
alter vtie dc = $&vtie
let vtgd = 0.5*(v(gda) - v(v2p) + v(gdb) - v(v2n))
meas tran vtied find vtgd at=936n
alter vgdah dc = $&vtied
alter vgdbh dc = $&vtied
let vin_cm_mv = 1000*vin_cm
let vout_cm_mv = 1000*vout_cm
let ota_ua = -1e6*iota
echo "vout_cm_mv = $&vout_cm_mv"
echo "ota_ua = $&ota_ua"
let tie_mv = 1000*vtie
echo "tie_mv = $&tie_mv"
let tied_mv = 1000*vtied
echo "tied_mv = $&tied_mv"

* ----------------------------------------------------------------------------
* Phase 1 held
* ----------------------------------------------------------------------------
alter vsel1 dc = 1
alter vsel1d dc = 1
alter vsel2 dc = 0
alter vsel2d dc = 0
alter rcffp = 1e12
alter rcffn = 1e12

* differential loop, voltage then current injection
alter vpa acmag = 0.5
alter vpb acmag = -0.5
ac dec 20 1k 10g
let tv = -(v(san) - v(sbn))/(v(sao) - v(sbo))
set vplot = $curplot
alter vpa acmag = 0
alter vpb acmag = 0
alter ipa acmag = 0.5
alter ipb acmag = -0.5
ac dec 20 1k 10g
alter ipa acmag = 0
alter ipb acmag = 0
let iload = -(i(vpa) - i(vpb))
let ti = (1 - iload)/iload
let tvv = {$vplot}.tv
let tl = (ti*tvv - 1)/(ti + tvv + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac g0 find tdb at=1k
let pm = 180 + phu
echo "pm_phase1 = $&pm"
let ugf_mhz = ugf/1e6
echo "ugf_phase1_mhz = $&ugf_mhz"
echo "gain_phase1_db = $&g0"
set pm1 = "$&pm"
set ugf1 = "$&ugf_mhz"
set gain1 = "$&g0"

* common-mode loop
alter vpc acmag = 1
ac dec 20 1k 10g
let tv = -v(cmn)/v(cmg)
set vplot = $curplot
alter vpc acmag = 0
alter ipc acmag = 1
ac dec 20 1k 10g
alter ipc acmag = 0
let iload = -i(vpc)
let ti = (1 - iload)/iload
let tvv = {$vplot}.tv
let tl = (ti*tvv - 1)/(ti + tvv + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac cugf when tdb=0 fall=1
meas ac cphu find tph when tdb=0 fall=1
let cpm = 180 + cphu
echo "cm_pm_phase1 = $&cpm"
let cm_ugf_mhz = cugf/1e6
echo "cm_ugf_phase1_mhz = $&cm_ugf_mhz"
set cpm1 = "$&cpm"

* ----------------------------------------------------------------------------
* Phase 2 held
* ----------------------------------------------------------------------------
alter vsel1 dc = 0
alter vsel1d dc = 0
alter vsel2 dc = 1
alter vsel2d dc = 1
alter rcffp = 700
alter rcffn = 700

* differential loop, voltage then current injection
alter vpa acmag = 0.5
alter vpb acmag = -0.5
ac dec 20 1k 10g
let tv = -(v(san) - v(sbn))/(v(sao) - v(sbo))
set vplot = $curplot
alter vpa acmag = 0
alter vpb acmag = 0
alter ipa acmag = 0.5
alter ipb acmag = -0.5
ac dec 20 1k 10g
alter ipa acmag = 0
alter ipb acmag = 0
let iload = -(i(vpa) - i(vpb))
let ti = (1 - iload)/iload
let tvv = {$vplot}.tv
let tl = (ti*tvv - 1)/(ti + tvv + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac ugf when tdb=0 fall=1
meas ac phu find tph when tdb=0 fall=1
meas ac g0 find tdb at=1k
let pm = 180 + phu
echo "pm_phase2 = $&pm"
let ugf_mhz = ugf/1e6
echo "ugf_phase2_mhz = $&ugf_mhz"
echo "gain_phase2_db = $&g0"
set pm2 = "$&pm"
set ugf2 = "$&ugf_mhz"
set gain2 = "$&g0"

* common-mode loop
alter vpc acmag = 1
ac dec 20 1k 10g
let tv = -v(cmn)/v(cmg)
set vplot = $curplot
alter vpc acmag = 0
alter ipc acmag = 1
ac dec 20 1k 10g
alter ipc acmag = 0
let iload = -i(vpc)
let ti = (1 - iload)/iload
let tvv = {$vplot}.tv
let tl = (ti*tvv - 1)/(ti + tvv + 2)
let tdb = db(tl)
let tph = 180/pi*cph(tl)
meas ac cugf when tdb=0 fall=1
meas ac cphu find tph when tdb=0 fall=1
let cpm = 180 + cphu
echo "cm_pm_phase2 = $&cpm"
let cm_ugf_mhz = cugf/1e6
echo "cm_ugf_phase2_mhz = $&cm_ugf_mhz"
set cpm2 = "$&cpm"

* ----------------------------------------------------------------------------
* Worse of the two phases
* ----------------------------------------------------------------------------
let pm_deg = min($pm1, $pm2)
let cm_pm_deg = min($cpm1, $cpm2)
let gain_db = min($gain1, $gain2)
let ugf_mhz = min($ugf1, $ugf2)
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
.endc
.end
