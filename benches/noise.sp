* noise: in-band input-referred noise of the first integrator
* ============================================================================
* noise.sp    first-integrator in-band noise from .noise in each phase
* ============================================================================

* This is an estimate, because ngspice has no periodic noise analysis: each
* phase is run as a static .noise with its switches held, and the sampling is
* accounted for by hand below. Thermal and flicker noise of every device are
* included.

* helper subcircuits of the cell, which the deck uses on their own
.include $ROOT/cells/ktm_integrator1.spice
* 1 Tohm from every node to ground gives the capacitor plates a DC path
.option rshunt=1e12

* ----------------------------------------------------------------------------
* one copy of the integrator with its switches held in one phase
* ----------------------------------------------------------------------------

* The summing nodes and the CMFB node get their DC points from servos
* through 1 TH inductors, which carry no signal at the analysis frequencies.
.subckt noise_copy vsup refp refn vcm ib1 ib2 cs qf ph1=1 ph2=0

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

* integrator
XNET csbp csbn ctp ctn v1p v1n sump sumn ctl vbn refp refn vcm
+ b1v b2v dac_pr dac_nr dac_pn dac_nn dac_z 0 ktm_integrator1_network
XOTA sump sumn v1p v1n ctl vbn refp ib1 ib2 vsup 0 ktm_integrator1_ota

* DC servos
LSP v1p sump 1e12
LSN v1n sumn 1e12
ECM ctls 0 vol='0.7 + 30*((v(v1p)+v(v1n))/2 - v(vcm))'
LCM ctls ctl 1e12

* trim units on the top plates
VTAP taps 0 0.82
RTAP taps tap 1k
XCTP ctp tap sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94
XCTN ctn tap sky130_fd_pr__cap_mim_m3_1 w=8.94 l=8.94

* C21 of the second integrator, right plates on its virtual ground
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

* Noiseless probes. cs is the differential voltage held on Cs, which is what
* phase 1 leaves as its sample. qf is the differential charge on Cf1 divided
* by Cs (Cf1/Cs = 2), which is what phase 2 leaves in the integrator, so both
* read directly in volts at the input.
ECS cs 0 vol='(v(ctp) - v(csbp)) - (v(ctn) - v(csbn))'
EQF qf 0 vol='2*((v(sump) - v(v1p)) - (v(sumn) - v(v1n)))'

.ends noise_copy

* ----------------------------------------------------------------------------
* supplies, references and bias
* ----------------------------------------------------------------------------

VDD1 vdd1  0 dc {vdd} ac 1
VDD2 vdd2  0 dc {vdd} ac 1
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
* the two phases
* ----------------------------------------------------------------------------

XP1 vdd1 refp refn vcm ib1a ib2a cs1 qf1 noise_copy ph1=1 ph2=0
XP2 vdd2 refp refn vcm ib1b ib2b cs2 qf2 noise_copy ph1=0 ph2=1

.control
set num_threads=1
set sqrnoise

* phase 1: the sample on Cs, white after sampling, so 1/OSR of it is in band
noise v(cs1) vdd1 dec 20 1k 20g
setplot noise1
let n = length(frequency)
let df = frequency[1,n-1] - frequency[0,n-2]
let cs_total = mean(df*(onoise_spectrum[1,n-1] + onoise_spectrum[0,n-2])/2)*(n-1)

* phase 2: the charge left on Cf1. Above the band it is sampled and folds
* like the Cs sample. In band it is the slow noise of the OTA, mostly
* flicker, which reaches the input directly. The band starts at 100 Hz,
* about the resolution of a 65536-sample record.
noise v(qf2) vdd2 dec 20 100 100k
setplot noise3
let n = length(frequency)
let df = frequency[1,n-1] - frequency[0,n-2]
let qf_band = mean(df*(onoise_spectrum[1,n-1] + onoise_spectrum[0,n-2])/2)*(n-1)

noise v(qf2) vdd2 dec 20 100k 20g
setplot noise5
let n = length(frequency)
let df = frequency[1,n-1] - frequency[0,n-2]
let qf_wide = mean(df*(onoise_spectrum[1,n-1] + onoise_spectrum[0,n-2])/2)*(n-1)

* sum, with OSR 64
let sampled = (noise1.cs_total + qf_wide)/64
let inband_uvrms = 1e6*sqrt(sampled + noise3.qf_band)
let sample_cs_uvrms = 1e6*sqrt(noise1.cs_total/64)
let sample_ota_uvrms = 1e6*sqrt(qf_wide/64)
let flicker_uvrms = 1e6*sqrt(noise3.qf_band)
echo "sample_cs_uvrms = $&sample_cs_uvrms"
echo "sample_ota_uvrms = $&sample_ota_uvrms"
echo "flicker_uvrms = $&flicker_uvrms"
echo "inband_uvrms = $&inband_uvrms"
.endc

.end
