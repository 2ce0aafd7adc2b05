* ============================================================================
* ktm_bias.spice    bias current mirror for the OTAs and quantizer
* ============================================================================

.subckt ktm_bias ibias ib1 ib2 ib3 ib4 ib5 vdd vss

* input diode
XMN0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Vov 0.14 V at 10 uA, L 2 um for output resistance

* outputs, one sink for each OTA bias input and one for the quantizer
XMN1 ib1 ibias vss vss sky130_fd_pr__nfet_01v8 w=9 l=2 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 9:8, 11.25 uA sets OTA1 near 130 uA a side for settling at ss_hot
XMN2 ib2 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1
XMN3 ib3 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1
XMN4 ib4 ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1
XMN5 ib5 ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     $ 1:4, 2.5 uA to the quantizer preamplifiers

* gate decoupling
XC0 ibias vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF holds the gate against clock coupling on the bias lines

* wire estimates
CW1 ib1 vss 20f
CW2 ib2 vss 20f
CW3 ib3 vss 20f
CW4 ib4 vss 20f
CW5 ib5 vss 20f

.ends ktm_bias
