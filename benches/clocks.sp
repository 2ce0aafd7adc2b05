* clocks: phases, delays, boosted levels and supply current of ktm_clocks
* ============================================================================
* clocks.sp    phases, delays and boosted levels of ktm_clocks
* ============================================================================

* ----------------------------------------------------------------------------
* supplies and references
* ----------------------------------------------------------------------------

VDD  vdd   0 {vdd}
VVCM vcms  0 0.98
RVCM vcms  vcm  5
VT8  t8s   0 0.82
RT8  t8s   t8   5
VRP  refps 0 1.1
RRP  refps refp 5

* ----------------------------------------------------------------------------
* phases and quantizer levels
* ----------------------------------------------------------------------------

* 78.125 ns period, 37.06 ns high, 2 ns gaps at the 50% points
VP1 phi1s 0 pulse(0 {vdd} 1n      0.2n 0.2n 36.8625n 78.125n)
VP2 phi2s 0 pulse(0 {vdd} 40.0625n 0.2n 0.2n 36.8625n 78.125n)
RP1 phi1s phi1 100
RP2 phi2s phi2 100

* levels +1, 0, -1, +1 in cycles 0 to 3, each changing 1.5 ns after phi1 rises
VQH qhis 0 pwl(0 {vdd} 80.6n {vdd} 80.8n 0 236.9n 0 237.1n {vdd})
VQL qlos 0 pwl(0 {vdd} 158.8n {vdd} 159n 0 236.9n 0 237.1n {vdd})
RQH qhis qhi 1k
RQL qlos qlo 1k

* ----------------------------------------------------------------------------
* block and its gate loads
* ----------------------------------------------------------------------------

XCLK phi1 phi2 qhi qlo vcm t8 refp p1 p2 p1d p2d b1v b2v b1dv b2dv b1dt
+ dac_pr dac_nr dac_pn dac_nn dac_z vdd 0 ktm_clocks

CP1  p1     0 50f
CP2  p2     0 50f
CP1D p1d    0 100f
CP2D p2d    0 100f
CB1V b1v    0 300f
CB2V b2v    0 300f
CB1D b1dv   0 100f
CB2D b2dv   0 100f
CB1T b1dt   0 100f
CBPR dac_pr 0 150f
CBNR dac_nr 0 150f
CBZ  dac_z  0 150f
CBPN dac_pn 0 100f
CBNN dac_nn 0 100f

.save v(phi1) v(phi2) v(p1) v(p2) v(p1d) v(p2d) v(b1v) v(b2v) v(b1dv) v(b2dv) v(b1dt)
+ v(dac_pr) v(dac_nr) v(dac_pn) v(dac_nn) v(dac_z) v(vcm) v(t8) v(refp)
+ v(vdd) i(VDD) i(VVCM) i(VT8) i(VRP)

.control
set num_threads=1
tran 0.01n 315n

* cycle 1 starts with phi1 at t1, phase 2 at t2
meas tran vsup find v(vdd) at=1n
let half = vsup/2
let low  = vsup/10
let t1   = 79.225n
let t2   = 79.225n + 39.0625n
let per  = 78.125n

* ----------------------------------------------------------------------------
* delays
* ----------------------------------------------------------------------------

meas tran p1r  when v(p1)=half  rise=1 from=70n
meas tran p1dr when v(p1d)=half rise=1 from=70n
meas tran p1f  when v(p1)=half  fall=1 from=100n
meas tran p1df when v(p1d)=half fall=1 from=100n
meas tran p2r  when v(p2)=half  rise=1 from=110n
meas tran p2dr when v(p2d)=half rise=1 from=110n
meas tran p2f  when v(p2)=half  fall=1 from=140n
meas tran p2df when v(p2d)=half fall=1 from=140n
let delay_p1d_rise = (p1dr - p1r)/1n
let delay_p1d_fall = (p1df - p1f)/1n
let delay_p2d_rise = (p2dr - p2r)/1n
let delay_p2d_fall = (p2df - p2f)/1n

* ----------------------------------------------------------------------------
* boosted levels, 30 ns into the phase
* ----------------------------------------------------------------------------

let ta = t1 + 30n
let tb = t2 + 30n
let tc = t2 + per + 30n
let td = t2 + 2*per + 30n
meas tran vb1v  find v(b1v)    at=ta
meas tran vb1dv find v(b1dv)   at=ta
meas tran vb1dt find v(b1dt)   at=ta
meas tran vma   find v(vcm)    at=ta
meas tran t8a   find v(t8)     at=ta
meas tran vb2v  find v(b2v)    at=tb
meas tran vb2dv find v(b2dv)   at=tb
meas tran vbz   find v(dac_z)  at=tb
meas tran vmb   find v(vcm)    at=tb
meas tran t8b   find v(t8)     at=tb
meas tran vbnr  find v(dac_nr) at=tc
meas tran rpc   find v(refp)   at=tc
meas tran vbpr  find v(dac_pr) at=td
meas tran rpd   find v(refp)   at=td
let boost_b1v    = vb1v - vma
let boost_b1dv   = vb1dv - vma
let boost_b1dt   = vb1dt - t8a
let boost_b2v    = vb2v - vmb
let boost_b2dv   = vb2dv - vmb
let boost_dac_z  = vbz - t8b
let boost_dac_nr = vbnr - rpc
let boost_dac_pr = vbpr - rpd

* ----------------------------------------------------------------------------
* rise to 90% of the settled level, from the driving clock at 50%
* ----------------------------------------------------------------------------

let f1  = 0.9*vb1v
let f2  = 0.9*vb2v
let f3  = 0.9*vb1dv
let f4  = 0.9*vb2dv
let f5  = 0.9*vb1dt
let f6  = 0.9*vbz
let f7  = 0.9*vbnr
let f8  = 0.9*vbpr
let tp2 = t2 + per
let tp3 = t2 + 2*per
meas tran p2dr2 when v(p2d)=half rise=1 from=tp2
meas tran p2dr3 when v(p2d)=half rise=1 from=tp3
meas tran r1 when v(b1v)=f1    rise=1 from=t1
meas tran r2 when v(b2v)=f2    rise=1 from=t2
meas tran r3 when v(b1dv)=f3   rise=1 from=t1
meas tran r4 when v(b2dv)=f4   rise=1 from=t2
meas tran r5 when v(b1dt)=f5   rise=1 from=t1
meas tran r6 when v(dac_z)=f6  rise=1 from=t2
meas tran r7 when v(dac_nr)=f7 rise=1 from=tp2
meas tran r8 when v(dac_pr)=f8 rise=1 from=tp3
let rise_b1v    = (r1 - p1r)/1n
let rise_b2v    = (r2 - p2r)/1n
let rise_b1dv   = (r3 - p1dr)/1n
let rise_b2dv   = (r4 - p2dr)/1n
let rise_b1dt   = (r5 - p1dr)/1n
let rise_dac_z  = (r6 - p2dr)/1n
let rise_dac_nr = (r7 - p2dr2)/1n
let rise_dac_pr = (r8 - p2dr3)/1n
let ra12 = (rise_b1v+rise_b2v+abs(rise_b1v-rise_b2v))/2
let ra34 = (rise_b1dv+rise_b2dv+abs(rise_b1dv-rise_b2dv))/2
let ra56 = (rise_b1dt+rise_dac_z+abs(rise_b1dt-rise_dac_z))/2
let ra78 = (rise_dac_nr+rise_dac_pr+abs(rise_dac_nr-rise_dac_pr))/2
let rise_worst = (((ra12+ra34+abs(ra12-ra34))/2+ra56+abs((ra12+ra34+abs(ra12-ra34))/2-ra56))/2+ra78+abs(((ra12+ra34+abs(ra12-ra34))/2+ra56+abs((ra12+ra34+abs(ra12-ra34))/2-ra56))/2-ra78))/2

* ----------------------------------------------------------------------------
* non-overlap at 10% of vdd
* ----------------------------------------------------------------------------

* phase 1 falling before phase 2 rising, in cycles 1 to 3
let w1 = t1 + 20n
let w2 = t1 + per + 20n
let w3 = t1 + 2*per + 20n
meas tran fa1 when v(p1)=low   fall=1 from=w1
meas tran fa2 when v(p1d)=low  fall=1 from=w1
meas tran fa3 when v(b1v)=low  fall=1 from=w1
meas tran fa4 when v(b1dv)=low fall=1 from=w1
meas tran fa5 when v(b1dt)=low fall=1 from=w1
meas tran ra1 when v(p2)=low   rise=1 from=w1
meas tran ra2 when v(p2d)=low  rise=1 from=w1
meas tran ra3 when v(b2v)=low  rise=1 from=w1
meas tran ra4 when v(b2dv)=low rise=1 from=w1
meas tran ra5 when v(dac_z)=low rise=1 from=w1
meas tran fb1 when v(b1v)=low  fall=1 from=w2
meas tran fb2 when v(p1d)=low  fall=1 from=w2
meas tran fb3 when v(b1dt)=low fall=1 from=w2
meas tran rb1 when v(dac_nr)=low rise=1 from=w2
meas tran rb2 when v(dac_pn)=low rise=1 from=w2
meas tran fc1 when v(b1v)=low  fall=1 from=w3
meas tran fc2 when v(p1d)=low  fall=1 from=w3
meas tran fc3 when v(b1dt)=low fall=1 from=w3
meas tran rc1 when v(dac_pr)=low rise=1 from=w3
meas tran rc2 when v(dac_nn)=low rise=1 from=w3
let late1  = ((((fa1+fa2+abs(fa1-fa2))/2+fa3+abs((fa1+fa2+abs(fa1-fa2))/2-fa3))/2+fa4+abs(((fa1+fa2+abs(fa1-fa2))/2+fa3+abs((fa1+fa2+abs(fa1-fa2))/2-fa3))/2-fa4))/2+fa5+abs((((fa1+fa2+abs(fa1-fa2))/2+fa3+abs((fa1+fa2+abs(fa1-fa2))/2-fa3))/2+fa4+abs(((fa1+fa2+abs(fa1-fa2))/2+fa3+abs((fa1+fa2+abs(fa1-fa2))/2-fa3))/2-fa4))/2-fa5))/2
let early2 = ((((ra1+ra2-abs(ra1-ra2))/2+ra3-abs((ra1+ra2-abs(ra1-ra2))/2-ra3))/2+ra4-abs(((ra1+ra2-abs(ra1-ra2))/2+ra3-abs((ra1+ra2-abs(ra1-ra2))/2-ra3))/2-ra4))/2+ra5-abs((((ra1+ra2-abs(ra1-ra2))/2+ra3-abs((ra1+ra2-abs(ra1-ra2))/2-ra3))/2+ra4-abs(((ra1+ra2-abs(ra1-ra2))/2+ra3-abs((ra1+ra2-abs(ra1-ra2))/2-ra3))/2-ra4))/2-ra5))/2
let gap12a = early2 - late1
let gap12b = (rb1+rb2-abs(rb1-rb2))/2 - ((fb1+fb2+abs(fb1-fb2))/2+fb3+abs((fb1+fb2+abs(fb1-fb2))/2-fb3))/2
let gap12c = (rc1+rc2-abs(rc1-rc2))/2 - ((fc1+fc2+abs(fc1-fc2))/2+fc3+abs((fc1+fc2+abs(fc1-fc2))/2-fc3))/2

* phase 2 falling before phase 1 rising, cycles 1 to 3 into the next
let w4 = t2 + 20n
let w5 = t2 + per + 20n
let w6 = t2 + 2*per + 20n
meas tran fd1 when v(p2)=low    fall=1 from=w4
meas tran fd2 when v(p2d)=low   fall=1 from=w4
meas tran fd3 when v(b2v)=low   fall=1 from=w4
meas tran fd4 when v(b2dv)=low  fall=1 from=w4
meas tran fd5 when v(dac_z)=low fall=1 from=w4
meas tran rd1 when v(p1)=low    rise=1 from=w4
meas tran rd2 when v(p1d)=low   rise=1 from=w4
meas tran rd3 when v(b1v)=low   rise=1 from=w4
meas tran rd4 when v(b1dv)=low  rise=1 from=w4
meas tran rd5 when v(b1dt)=low  rise=1 from=w4
meas tran fe1 when v(b2v)=low    fall=1 from=w5
meas tran fe2 when v(dac_nr)=low fall=1 from=w5
meas tran fe3 when v(dac_pn)=low fall=1 from=w5
meas tran re1 when v(p1)=low     rise=1 from=w5
meas tran re2 when v(b1v)=low    rise=1 from=w5
meas tran ff1 when v(b2v)=low    fall=1 from=w6
meas tran ff2 when v(dac_pr)=low fall=1 from=w6
meas tran ff3 when v(dac_nn)=low fall=1 from=w6
meas tran rf1 when v(p1)=low     rise=1 from=w6
meas tran rf2 when v(b1v)=low    rise=1 from=w6
let late2  = ((((fd1+fd2+abs(fd1-fd2))/2+fd3+abs((fd1+fd2+abs(fd1-fd2))/2-fd3))/2+fd4+abs(((fd1+fd2+abs(fd1-fd2))/2+fd3+abs((fd1+fd2+abs(fd1-fd2))/2-fd3))/2-fd4))/2+fd5+abs((((fd1+fd2+abs(fd1-fd2))/2+fd3+abs((fd1+fd2+abs(fd1-fd2))/2-fd3))/2+fd4+abs(((fd1+fd2+abs(fd1-fd2))/2+fd3+abs((fd1+fd2+abs(fd1-fd2))/2-fd3))/2-fd4))/2-fd5))/2
let early1 = ((((rd1+rd2-abs(rd1-rd2))/2+rd3-abs((rd1+rd2-abs(rd1-rd2))/2-rd3))/2+rd4-abs(((rd1+rd2-abs(rd1-rd2))/2+rd3-abs((rd1+rd2-abs(rd1-rd2))/2-rd3))/2-rd4))/2+rd5-abs((((rd1+rd2-abs(rd1-rd2))/2+rd3-abs((rd1+rd2-abs(rd1-rd2))/2-rd3))/2+rd4-abs(((rd1+rd2-abs(rd1-rd2))/2+rd3-abs((rd1+rd2-abs(rd1-rd2))/2-rd3))/2-rd4))/2-rd5))/2
let gap21a = early1 - late2
let gap21b = (re1+re2-abs(re1-re2))/2 - ((fe1+fe2+abs(fe1-fe2))/2+fe3+abs((fe1+fe2+abs(fe1-fe2))/2-fe3))/2
let gap21c = (rf1+rf2-abs(rf1-rf2))/2 - ((ff1+ff2+abs(ff1-ff2))/2+ff3+abs((ff1+ff2+abs(ff1-ff2))/2-ff3))/2
let gap_min = (((((gap12a+gap12b-abs(gap12a-gap12b))/2+gap12c-abs((gap12a+gap12b-abs(gap12a-gap12b))/2-gap12c))/2+gap21a-abs(((gap12a+gap12b-abs(gap12a-gap12b))/2+gap12c-abs((gap12a+gap12b-abs(gap12a-gap12b))/2-gap12c))/2-gap21a))/2+gap21b-abs((((gap12a+gap12b-abs(gap12a-gap12b))/2+gap12c-abs((gap12a+gap12b-abs(gap12a-gap12b))/2-gap12c))/2+gap21a-abs(((gap12a+gap12b-abs(gap12a-gap12b))/2+gap12c-abs((gap12a+gap12b-abs(gap12a-gap12b))/2-gap12c))/2-gap21a))/2-gap21b))/2+gap21c-abs(((((gap12a+gap12b-abs(gap12a-gap12b))/2+gap12c-abs((gap12a+gap12b-abs(gap12a-gap12b))/2-gap12c))/2+gap21a-abs(((gap12a+gap12b-abs(gap12a-gap12b))/2+gap12c-abs((gap12a+gap12b-abs(gap12a-gap12b))/2-gap12c))/2-gap21a))/2+gap21b-abs((((gap12a+gap12b-abs(gap12a-gap12b))/2+gap12c-abs((gap12a+gap12b-abs(gap12a-gap12b))/2-gap12c))/2+gap21a-abs(((gap12a+gap12b-abs(gap12a-gap12b))/2+gap12c-abs((gap12a+gap12b-abs(gap12a-gap12b))/2-gap12c))/2-gap21a))/2-gap21b))/2-gap21c))/2/1n

* ----------------------------------------------------------------------------
* average currents over cycles 1 to 3
* ----------------------------------------------------------------------------

meas tran ivdd avg i(VDD)  from=78.125n to=312.5n
meas tran ivcm avg i(VVCM) from=78.125n to=312.5n
meas tran it8  avg i(VT8)  from=78.125n to=312.5n
meas tran irp  avg i(VRP)  from=78.125n to=312.5n
let ivdd_ua = -ivdd/1u
let ivcm_ua = -ivcm/1u
let it8_ua  = -it8/1u
let irp_ua  = -irp/1u

echo "boost_b1v_v = $&boost_b1v"
echo "boost_b2v_v = $&boost_b2v"
echo "boost_b1dv_v = $&boost_b1dv"
echo "boost_b2dv_v = $&boost_b2dv"
echo "boost_b1dt_v = $&boost_b1dt"
echo "boost_dac_pr_v = $&boost_dac_pr"
echo "boost_dac_nr_v = $&boost_dac_nr"
echo "boost_dac_z_v = $&boost_dac_z"
echo "boost_rise_ns = $&rise_worst"
echo "delay_p1d_rise_ns = $&delay_p1d_rise"
echo "delay_p1d_fall_ns = $&delay_p1d_fall"
echo "delay_p2d_rise_ns = $&delay_p2d_rise"
echo "delay_p2d_fall_ns = $&delay_p2d_fall"
echo "gap_min_ns = $&gap_min"
echo "ivdd_ua = $&ivdd_ua"
echo "ivcm_ua = $&ivcm_ua"
echo "it8_ua = $&it8_ua"
echo "irefp_ua = $&irp_ua"
.endc

.end
