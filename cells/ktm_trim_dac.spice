* ============================================================================
* ktm_trim_dac.spice    reference divider and offset trim capacitor DAC
* ============================================================================

.subckt ktm_trim_dac refp refn t1 vcm t13 ctp ctn p1d trim_en c5 c4 c3 c2 c1 c0
+ s5 s4 s3 s2 s1 s0 vdd vss

* ----------------------------------------------------------------------------
* Divider
* ----------------------------------------------------------------------------

* fifteen 40 mV segments from refn to refp, 2 kohm each for 20 uA
XR1  refn  t1    vss sky130_fd_pr__res_high_po_0p69 l=3.3 $ 2.0 kohm, 0.69 um wide for tap matching
XR2  t1    tap2  vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR3  tap2  tap3  vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR4  tap3  tap4  vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR5  tap4  tap5  vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR6  tap5  tap6  vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR7  tap6  tap7  vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR8  tap7  tap8  vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR9  tap8  tap9  vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR10 tap9  tap10 vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR11 tap10 tap11 vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR12 tap11 vcm   vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR13 vcm   t13   vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR14 t13   tap14 vss sky130_fd_pr__res_high_po_0p69 l=3.3
XR15 tap14 refp  vss sky130_fd_pr__res_high_po_0p69 l=3.3

* decoupling
XCRP refp vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71 $ 10 pF on each reference pin
XCRN refn vss sky130_fd_pr__cap_mim_m3_1 w=71 l=71
XCT1 t1   vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, trim level, holds while the plates move
XCVC vcm  vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pF on a 4.8 kohm tap
XC13 t13  vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, quantizer threshold with vcm

* ----------------------------------------------------------------------------
* Code multiplexer (static)
* ----------------------------------------------------------------------------

Xen trim_en enb vdd vss ktm_trim_dac_inv
Xmc0 c0 b0 enb trim_en vdd vss ktm_trim_dac_tg
Xms0 s0 b0 trim_en enb vdd vss ktm_trim_dac_tg
Xmc1 c1 b1 enb trim_en vdd vss ktm_trim_dac_tg
Xms1 s1 b1 trim_en enb vdd vss ktm_trim_dac_tg
Xmc2 c2 b2 enb trim_en vdd vss ktm_trim_dac_tg
Xms2 s2 b2 trim_en enb vdd vss ktm_trim_dac_tg
Xmc3 c3 b3 enb trim_en vdd vss ktm_trim_dac_tg
Xms3 s3 b3 trim_en enb vdd vss ktm_trim_dac_tg
Xmc4 c4 b4 enb trim_en vdd vss ktm_trim_dac_tg
Xms4 s4 b4 trim_en enb vdd vss ktm_trim_dac_tg
Xmc5 c5 b5 enb trim_en vdd vss ktm_trim_dac_tg
Xms5 s5 b5 trim_en enb vdd vss ktm_trim_dac_tg

Xsn b5 sign_n vdd vss ktm_trim_dac_inv
Xsp sign_n sign vdd vss ktm_trim_dac_inv
Xbn0 b0 bn0 vdd vss ktm_trim_dac_inv
Xbn1 b1 bn1 vdd vss ktm_trim_dac_inv
Xbn2 b2 bn2 vdd vss ktm_trim_dac_inv
Xbn3 b3 bn3 vdd vss ktm_trim_dac_inv
Xbn4 b4 bn4 vdd vss ktm_trim_dac_inv

* ----------------------------------------------------------------------------
* Moving lines
* ----------------------------------------------------------------------------

* The unit halves step between refn and tap 1 (0.54 V), the lowest 40 mV step
* of the divider, where plain NMOS switches keep 1 V of gate drive at ss_cold.

* Both lines step when phase 1 ends and return just after the comparators
* fire, so the step lands while the Cs top plates float. These are the only
* switches of the DAC that move in operation.
Xnp p1d p1d_n vdd vss ktm_trim_dac_inv
Xur refn line_up   p1d   vss ktm_trim_dac_sw w=8 $ shared lines carry up to 160 fF
Xua t1   line_up   p1d_n vss ktm_trim_dac_sw w=8
Xdr t1   line_down p1d   vss ktm_trim_dac_sw w=8
Xda refn line_down p1d_n vss ktm_trim_dac_sw w=8

* Codes above 32 take the magnitude bits straight, codes below take them
* inverted. Rather than decode each group, the sign swaps the two lines that
* every group chooses between: line a for a set bit, line b for a clear one.
* A positive half moves up and a negative half down for codes above 32.
Xpa1 line_up   pos_a sign   vss ktm_trim_dac_sw w=8
Xpa2 refn      pos_a sign_n vss ktm_trim_dac_sw w=8
Xpb1 refn      pos_b sign   vss ktm_trim_dac_sw w=8
Xpb2 line_down pos_b sign_n vss ktm_trim_dac_sw w=8
Xna1 line_down neg_a sign   vss ktm_trim_dac_sw w=8
Xna2 t1        neg_a sign_n vss ktm_trim_dac_sw w=8
Xnb1 t1        neg_b sign   vss ktm_trim_dac_sw w=8
Xnb2 line_up   neg_b sign_n vss ktm_trim_dac_sw w=8
CWLU line_up   vss 20f $ wire estimate
CWLD line_down vss 20f
CWPA pos_a     vss 20f
CWPB pos_b     vss 20f
CWNA neg_a     vss 20f
CWNB neg_b     vss 20f

* ----------------------------------------------------------------------------
* Group selection (static)
* ----------------------------------------------------------------------------

* each half takes line a while its bit is set and line b while it is clear
Xgp0 pos_a pos0 b0  vss ktm_trim_dac_sw w=1 $ 5 fF and its wire
Xhp0 pos_b pos0 bn0 vss ktm_trim_dac_sw w=1
Xgn0 neg_a neg0 b0  vss ktm_trim_dac_sw w=1
Xhn0 neg_b neg0 bn0 vss ktm_trim_dac_sw w=1
Xgp1 pos_a pos1 b1  vss ktm_trim_dac_sw w=1
Xhp1 pos_b pos1 bn1 vss ktm_trim_dac_sw w=1
Xgn1 neg_a neg1 b1  vss ktm_trim_dac_sw w=1
Xhn1 neg_b neg1 bn1 vss ktm_trim_dac_sw w=1
Xgp2 pos_a pos2 b2  vss ktm_trim_dac_sw w=1
Xhp2 pos_b pos2 bn2 vss ktm_trim_dac_sw w=1
Xgn2 neg_a neg2 b2  vss ktm_trim_dac_sw w=1
Xhn2 neg_b neg2 bn2 vss ktm_trim_dac_sw w=1
Xgp3 pos_a pos3 b3  vss ktm_trim_dac_sw w=2 $ 8 units
Xhp3 pos_b pos3 bn3 vss ktm_trim_dac_sw w=2
Xgn3 neg_a neg3 b3  vss ktm_trim_dac_sw w=2
Xhn3 neg_b neg3 bn3 vss ktm_trim_dac_sw w=2
Xgp4 pos_a pos4 b4  vss ktm_trim_dac_sw w=4 $ 16 units, about 0.8 kohm at ss_cold
Xhp4 pos_b pos4 bn4 vss ktm_trim_dac_sw w=4
Xgn4 neg_a neg4 b4  vss ktm_trim_dac_sw w=4
Xhn4 neg_b neg4 bn4 vss ktm_trim_dac_sw w=4

* the extra unit moves for negative codes only
Xgpx line_down posx sign_n vss ktm_trim_dac_sw w=1
Xhpx refn      posx sign   vss ktm_trim_dac_sw w=1
Xgnx line_up   negx sign_n vss ktm_trim_dac_sw w=1
Xhnx t1        negx sign   vss ktm_trim_dac_sw w=1

* ----------------------------------------------------------------------------
* Unit pairs
* ----------------------------------------------------------------------------

* 5.0 fF halves, each its own instance for its own mismatch draw
* group 0, 1 unit
XUP0_0 ctp pos0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43 $ 5.0 fF, 1.58 um square once the kit adds its 0.15 um edge; 4% over 4.8 fF to centre the span between schematic and extracted Cs
XUN0_0 ctn neg0 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
CWP0 pos0 vss 2f $ wire estimate
CWN0 neg0 vss 2f
* group 1, 2 units
XUP1_0 ctp pos1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN1_0 ctn neg1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP1_1 ctp pos1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN1_1 ctn neg1 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
CWP1 pos1 vss 3f $ wire estimate
CWN1 neg1 vss 3f
* group 2, 4 units
XUP2_0 ctp pos2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN2_0 ctn neg2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP2_1 ctp pos2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN2_1 ctn neg2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP2_2 ctp pos2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN2_2 ctn neg2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP2_3 ctp pos2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN2_3 ctn neg2 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
CWP2 pos2 vss 4f $ wire estimate
CWN2 neg2 vss 4f
* group 3, 8 units
XUP3_0 ctp pos3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN3_0 ctn neg3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP3_1 ctp pos3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN3_1 ctn neg3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP3_2 ctp pos3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN3_2 ctn neg3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP3_3 ctp pos3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN3_3 ctn neg3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP3_4 ctp pos3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN3_4 ctn neg3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP3_5 ctp pos3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN3_5 ctn neg3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP3_6 ctp pos3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN3_6 ctn neg3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP3_7 ctp pos3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN3_7 ctn neg3 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
CWP3 pos3 vss 6f $ wire estimate
CWN3 neg3 vss 6f
* group 4, 16 units
XUP4_0 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_0 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_1 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_1 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_2 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_2 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_3 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_3 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_4 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_4 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_5 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_5 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_6 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_6 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_7 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_7 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_8 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_8 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_9 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_9 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_10 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_10 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_11 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_11 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_12 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_12 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_13 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_13 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_14 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_14 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUP4_15 ctp pos4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUN4_15 ctn neg4 sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
CWP4 pos4 vss 10f $ wire estimate
CWN4 neg4 vss 10f
* group x, 1 unit, negative codes only
XUPx_0 ctp posx sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
XUNx_0 ctn negx sky130_fd_pr__cap_mim_m3_1 w=1.43 l=1.43
CWPx posx vss 2f $ wire estimate
CWNx negx vss 2f

CWTP ctp vss 20f $ wire estimate, array to the Cs top plates
CWTN ctn vss 20f

.ends ktm_trim_dac

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt ktm_trim_dac_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, static nets and one light clock
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
.ends ktm_trim_dac_inv

* transmission gate for the logic levels of the code multiplexer
.subckt ktm_trim_dac_tg a y on off vdd vss
XMN y on a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP y off a vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ktm_trim_dac_tg

* NMOS switch on the 0.5 to 0.54 V trim levels, a to y while on is high
.subckt ktm_trim_dac_sw a y on vss w=1
XMN y on a vss sky130_fd_pr__nfet_01v8 w={w} l=0.15 ad={0.29*w} as={0.29*w} pd={2*w+0.58} ps={2*w+0.58} $ 3.3 kohm at 1 um, 0.54 V and ss_cold
.ends ktm_trim_dac_sw
