* ============================================================================
* ktm_modulator.spice    top of the telemetry modulator
* ============================================================================

.subckt ktm_modulator vdd vss inp inn refp refn ibias phi1 phi2
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 trim_en
+ bit_hi bit_lo
+ trim_result5 trim_result4 trim_result3 trim_result2 trim_result1 trim_result0 trim_done

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------

* input switches: Cs samples in phase 1, Cff follows the input in phase 2
Xin1 inp inn csbp csbn p1d vdd vss ktm_bootstrap
Xin2 inp inn cffp cffn p2d vdd vss ktm_bootstrap

Xint1 csbp csbn ctp ctn v1p v1n refp refn vcm ib1 ib2 b1v b2v
+ dac_pr dac_nr dac_pn dac_nn dac_z vdd vss ktm_integrator1

Xint2 v1p v1n cffp cffn v2p v2n refp refn vcm ib3 ib4 b1v b2v b1d b2dv b1d n1 n2 n1d n2d
+ dac_pr dac_nr dac_pn dac_nn dac_z vdd vss ktm_integrator2

* the latched decision drives both DACs in the next phase 2
Xquant v2p v2n vcm t13 p1 ib5 bit_hi bit_lo vdd vss ktm_quantizer

Xclock phi1 phi2 bit_hi bit_lo refn refp p1 p2 p1d p2d b1v b2v b1d b2dv
+ dac_pr dac_nr dac_pn dac_nn dac_z n1 n2 n1d n2d vdd vss ktm_clocks

* ----------------------------------------------------------------------------
* Bias, references and trim
* ----------------------------------------------------------------------------

Xbias ibias ib1 ib2 ib3 ib4 ib5 vdd vss ktm_bias

Xtrim refp refn t1 vcm t13 ctp ctn p1d trim_en
+ trim_code5 trim_code4 trim_code3 trim_code2 trim_code1 trim_code0
+ trim_result5 trim_result4 trim_result3 trim_result2 trim_result1 trim_result0
+ vdd vss ktm_trim_dac

* Search result held at code 32 with trim_done low until the search logic is placed.
XT5 trim_result5 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tie high
XT4 trim_result4 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ tie low
XT3 trim_result3 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT2 trim_result2 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT1 trim_result1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XT0 trim_result0 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XTD trim_done vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Wire estimates between blocks
* ----------------------------------------------------------------------------

CWV1P v1p   vss 20f
CWV1N v1n   vss 20f
CWV2P v2p   vss 15f
CWV2N v2n   vss 15f
CWCSP csbp  vss 15f
CWCSN csbn  vss 15f
CWCFP cffp  vss 15f
CWCFN cffn  vss 15f
CWB1  b1v   vss 30f
CWB2  b2v   vss 30f
CWB1D b1d   vss 25f
CWB2D b2dv  vss 20f
CWDPR dac_pr vss 20f
CWDNR dac_nr vss 20f
CWDPN dac_pn vss 20f
CWDNN dac_nn vss 20f
CWDZ  dac_z vss 20f
CWP1  p1    vss 15f
CWP1D p1d   vss 25f
CWP2D p2d   vss 25f
CWHI  bit_hi vss 15f
CWLO  bit_lo vss 15f
CWN1  n1    vss 15f
CWN2  n2    vss 15f
CWN1D n1d   vss 15f
CWN2D n2d   vss 15f

.ends ktm_modulator
