* ============================================================================
* ktm_integrator1.spice    first integrator, telescopic OTA and SC CMFB
* ============================================================================

.subckt ktm_integrator1 csbp csbn ctp ctn v1p v1n refp refn vcm ib1 ib2
+ b1v b2v dac_pr dac_nr dac_pn dac_nn dac_z vdd vss

* The OTA and its switched-capacitor network are separate subcircuits so that
* the loop benches can break the loop at the OTA inputs and at the tail gate.
XNET csbp csbn ctp ctn v1p v1n sump sumn ctl vbn refp refn vcm
+ b1v b2v dac_pr dac_nr dac_pn dac_nn dac_z vss ktm_integrator1_network
XOTA sump sumn v1p v1n ctl vbn refp ib1 ib2 vdd vss ktm_integrator1_ota

.ends ktm_integrator1

* ----------------------------------------------------------------------------
* capacitors, switches and common-mode feedback
* ----------------------------------------------------------------------------

.subckt ktm_integrator1_network csbp csbn ctp ctn v1p v1n sump sumn ctl vbn
+ refp refn vcm b1v b2v dac_pr dac_nr dac_pn dac_nn dac_z vss

* Cs, four 250 fF units per side (11.18 um square once the kit adds its edge), common-centroid in layout
XCSP1 csbp ctp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP2 csbp ctp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP3 csbp ctp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSP4 csbp ctp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN1 csbn ctn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN2 csbn ctn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN3 csbn ctn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCSN4 csbn ctn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Cf1, eight of the same units per side for an exact 1/2 ratio
XCFP1 v1p sump sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFP2 v1p sump sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFP3 v1p sump sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFP4 v1p sump sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFP5 v1p sump sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFP6 v1p sump sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFP7 v1p sump sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFP8 v1p sump sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFN1 v1n sumn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFN2 v1n sumn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFN3 v1n sumn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFN4 v1n sumn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFN5 v1n sumn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFN6 v1n sumn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFN7 v1n sumn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
XCFN8 v1n sumn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* top-plate switches
XS1P ctp b1v vcm  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 100 ohm at vcm, 1 pF in 0.1 ns
XS1N ctn b1v vcm  vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 100 ohm at vcm
XS2P ctp b2v sump vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in the loop, zero well above the UGF
XS2N ctn b2v sumn vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ in the loop

* bottom-plate DAC switches
XDPR csbp dac_pr refp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boosted about refp, about 100 ohm
XDNR csbn dac_nr refp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boosted about refp
XDPN csbp dac_pn refn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ plain gate, 1.1 V overdrive at 0.5 V
XDNN csbn dac_nn refn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ plain gate
XDZ  csbp dac_z  csbn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ boosted about refn, carries both plates

* common-mode feedback: Cc always across, Cr refreshed in phase 2 and shared in phase 1
XCCP v1p ctl sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 $ 150 fF, a third of the tail gate
XCCN v1n ctl sky130_fd_pr__cap_mim_m3_1 w=8.66 l=8.66 $ 150 fF
XCRP crop crgp sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12 $ 75 fF, half of Cc for a 1/3 step each cycle
XCRN cron crgn sky130_fd_pr__cap_mim_m3_1 w=6.12 l=6.12 $ 75 fF
XR1P crop b1v v1p  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 75 fF only
XR1N cron b1v v1n  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2P crgp b1v ctl  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR2N crgn b1v ctl  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3P crop b2v vcm  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR3N cron b2v vcm  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4P crgp b2v vbn  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4N crgn b2v vbn  vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ktm_integrator1_network

* ----------------------------------------------------------------------------
* telescopic OTA with its bias
* ----------------------------------------------------------------------------

.subckt ktm_integrator1_ota inp inn outp outn ctl vbn refp ib1 ib2 vdd vss

* input pair and tail
XM1  d1p inp  tail vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 1.6 mS at 115 uA, L 1 um for flicker
XM2  d1n inn  tail vss sky130_fd_pr__nfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 1.6 mS at 115 uA
XMT  tail ctl vss  vss sky130_fd_pr__nfet_01v8 w=67.2 l=0.5 ad=19.49 as=19.49 pd=134.98 ps=134.98 $ 28x the reference to match the loads, short so that Cc outweighs its gate

* cascodes and loads
XM3  outp vbnc d1p vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gate at refp + 0.15 V, 0.22 to 0.27 V across M1
XM4  outn vbnc d1n vss sky130_fd_pr__nfet_01v8 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ gate at refp + 0.15 V
XM5  outp vbpc s5p vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 0.2 to 0.3 V across the load
XM6  outn vbpc s5n vdd sky130_fd_pr__pfet_01v8 w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58 $ 0.2 to 0.3 V across the load
XM7  s5p ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 12.5x the ib1 diode, 115 uA
XM8  s5n ib1 vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58 $ 115 uA

* bias from the two 10 uA sinks
XMB1 ib1  ib1  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ load reference, same density as M7
XMB2 ib2  ib2  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ tail reference
XMB3 vbn  ib2  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA into the tail diode
XMB4 vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ tail over 28 at its length, also the CMFB reference
XMB5 vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=1 ad=0.38 as=0.38 pd=3.18 ps=3.18 $ a quarter of the density of M5
XMB6 vbpc vbn  vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.5 ad=0.70 as=0.70 pd=5.38 ps=5.38 $ 10 uA, may leave saturation at ss_cold

* The NMOS cascode gate sits a fixed 0.15 V above refp, so it follows vcm
* (both are taps of the reference divider) and not the threshold of any device.
XMB7 vbnc ib1  vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 10 uA, returned through refp
XRB  vbnc refp vss sky130_fd_pr__res_high_po_0p35 l=14 $ 15 kohm, 0.15 V at 10 uA

* bias decoupling
XCBN vbn  vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF against the CMFB refresh kick
XCBP vbpc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF
XCBC vbnc vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF

.ends ktm_integrator1_ota
