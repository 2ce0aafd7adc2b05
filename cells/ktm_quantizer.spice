* ============================================================================
* ktm_quantizer.spice    3-level quantizer, preamplified StrongARM comparators
* ============================================================================

* ----------------------------------------------------------------------------
* One comparator with its preamplifier and SR latch
* ----------------------------------------------------------------------------
* qn is low when (inl - inr) > (refr - refl). The input pairs conduct in both
* phases, so V2 and the taps carry a fixed gate load and give up no channel
* charge at the decision. Each pair has a tail of its own, so the threshold
* gain follows the tail ratio and not the 20 mV between the common modes of
* V2 and the taps.
.subckt ktm_quantizer_slice inl inr refl refr p1 vbn qn vdd vss

* preamplifier
xa1   pl   inl  sa   vss sky130_fd_pr__nfet_01v8 w=8   l=2.5  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 20 um2, sets the spread
xa2   pr   inr  sa   vss sky130_fd_pr__nfet_01v8 w=8   l=2.5  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ 20 um2, sets the spread
xb1   pl   refl sb   vss sky130_fd_pr__nfet_01v8 w=8   l=2.5  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as the signal pair
xb2   pr   refr sb   vss sky130_fd_pr__nfet_01v8 w=8   l=2.5  ad=2.32 as=2.32 pd=16.58 ps=16.58   $ same as the signal pair
xta   sa   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4   l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2 uA, 32 um2 for the tail ratio
xtb   sb   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4   l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 2 uA, 32 um2 for the tail ratio
* The shared resistor lowers the output common mode to about 1.1 V, which
* raises the latch pair's gm/I and cuts the latch share of the offset. The
* difference keeps its gain and settling time.
xrc   vdd  pm   vss sky130_fd_pr__res_high_po_0p35 l=70                                      $ 75 kohm
xrl   pm   pl   vss sky130_fd_pr__res_high_po_0p35 l=187                                     $ 200 kohm, gain 3.3
xrr   pm   pr   vss sky130_fd_pr__res_high_po_0p35 l=187                                     $ 200 kohm, gain 3.3

* clocked tail and latch input pair
xtail tail p1   vss  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1   xl   pr   tail vss sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58    $ offset divided by the preamplifier gain
xc2   xr   pl   tail vss sky130_fd_pr__nfet_01v8 w=4   l=0.5  ad=1.16 as=1.16 pd=8.58 ps=8.58    $ offset divided by the preamplifier gain

* regenerative latch
xn3   ol   or   xl   vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4   or   ol   xr   vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5   ol   or   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6   or   ol   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
xp7   ol   p1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8   or   p1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* xl and xr are reset as well. Recharged through xn3 and xn4 alone, they kept
* part of the last decision and moved the trip point by several mV after a
* large step of V2.
xp9   xl   p1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp10  xr   p1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* isolation inverters
* A latch gate on ol or or carries a Miller charge that depends on the stored
* decision and gives hysteresis. The inverters present the same load in reset
* whatever the state.
xi0p  sl   ol   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n  sl   ol   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi1p  sr   or   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n  sr   or   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* ratioed SR latch, holds the decision through phase 2, qn low for a decision high
xs1n  qn   sl   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ set, overrides the keeper pull-up
xs2n  qs   sr   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ reset, overrides the keeper pull-up
xk1p  qs   qn   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xk1n  qs   qn   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xk2p  qn   qs   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xk2n  qn   qs   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper

* wire estimates
cwpl  pl   vss  3f                                                                           $ wire estimate, preamplifier output
cwpr  pr   vss  3f                                                                           $ wire estimate, preamplifier output
cwol  ol   vss  2f                                                                           $ wire estimate, latch node
cwor  or   vss  2f                                                                           $ wire estimate, latch node
.ends ktm_quantizer_slice

* ----------------------------------------------------------------------------
* Quantizer
* ----------------------------------------------------------------------------
* The threshold pairs are crossed, so the high slice trips at (v2p - v2n) =
* thi - tlo and the low slice at tlo - thi.
.subckt ktm_quantizer v2p v2n tlo thi p1 ib qhi qlo vdd vss
xhi   v2p v2n tlo thi p1 vbn nhi vdd vss ktm_quantizer_slice
xlo   v2p v2n thi tlo p1 vbn nlo vdd vss ktm_quantizer_slice

* tail bias from the 2.5 uA ktm_bias sink
xpd   ib   ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 2.5 uA diode
xpm   vbn  ib   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=2    ad=0.58 as=0.58 pd=4.58 ps=4.58    $ 1:1
xnd   vbn  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=4   l=8    ad=1.16 as=1.16 pd=8.58 ps=8.58    $ the tails' size, 2 uA a tail

* thermometer sort
* qhi is the AND and qlo the OR of the two decisions, so every output code is a
* thermometer code. A pair that trips high without low reads as level 0, which
* the DAC decode would otherwise take as +1 and -1 at once.
xhp1  hm   nhi  vdd  vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ series pair, as strong as one 3 um device
xhp2  qhi  nlo  hm   vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xhn1  qhi  nhi  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xhn2  qhi  nlo  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58
xlp1  qlo  nhi  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp2  qlo  nlo  vdd  vdd sky130_fd_pr__pfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xln1  qlo  nhi  lm   vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58   $ series pair, as strong as one 1.5 um device
xln2  lm   nlo  vss  vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire estimates
cwp1  p1   vss  10f                                                                          $ wire estimate, clock
cwv2p v2p  vss  10f                                                                          $ wire estimate, input route
cwv2n v2n  vss  10f                                                                          $ wire estimate, input route
cwnhi nhi  vss  5f                                                                           $ wire estimate, sort input
cwnlo nlo  vss  5f                                                                           $ wire estimate, sort input
cwqhi qhi  vss  10f                                                                          $ wire estimate, output
cwqlo qlo  vss  10f                                                                          $ wire estimate, output
.ends ktm_quantizer
