* ============================================================================
* ktm_quantizer.spice    3-level quantizer, two StrongARM comparators
* ============================================================================

* ----------------------------------------------------------------------------
* One comparator with its SR latch and output buffer
* ----------------------------------------------------------------------------
* q is high when (inl - inr) > (refr - refl). The reference pair is wider because
* its gates sit near 0.8 V while the signal pair sits near 0.98 V.
.subckt ktm_quantizer_slice inl inr refl refr p1 q vdd vss

* clocked tail and input pairs
xtail tail p1   vss  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xa1   xl   inl  tail vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ signal pair
xa2   xr   inr  tail vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ signal pair
xb1   xl   refl tail vss sky130_fd_pr__nfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ threshold pair, 2.7 times wider for its lower overdrive
xb2   xr   refr tail vss sky130_fd_pr__nfet_01v8 w=16  l=0.15 ad=4.64 as=4.64 pd=32.6 ps=32.6   $ threshold pair, 2.7 times wider for its lower overdrive

* regenerative latch
xn3   ol   or   xl   vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn4   or   ol   xr   vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp5   ol   or   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp6   or   ol   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
xp7   ol   p1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp8   or   p1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp9   xl   p1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp10  xr   p1   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equal loads on the latch nodes
* The SR latch loads each comparator node with a gate whose Miller charge depends
* on the stored state, which gave 5 to 17 mV of hysteresis. Inverters isolate it.
xi0p  sl   ol   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi0n  sl   ol   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xi1p  sr   or   vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n  sr   or   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* NOR SR latch, holds the decision through phase 2
xl1p  lq   sr   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2p  qs   qr   lq   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl1n  qs   sr   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl2n  qs   qr   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl3p  lr   sl   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4p  qr   qs   lr   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3n  qr   sl   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xl4n  qr   qs   vss  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output buffer, 50 fF pin and the clock decoder
xi2p  qb   qs   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi2n  qb   qs   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3p  q    qb   vdd  vdd sky130_fd_pr__pfet_01v8 w=6   l=0.15 ad=1.74 as=1.74 pd=12.6 ps=12.6
xi3n  q    qb   vss  vss sky130_fd_pr__nfet_01v8 w=3   l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* dummy load that keeps the latch symmetric
xi4p  qrb  qr   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xi4n  qrb  qr   vss  vss sky130_fd_pr__nfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwol  ol   vss  2f                                                                           $ wire estimate, latch node
cwor  or   vss  2f                                                                           $ wire estimate, latch node
cwq   q    vss  10f                                                                          $ wire estimate, output
.ends ktm_quantizer_slice

* ----------------------------------------------------------------------------
* Quantizer
* ----------------------------------------------------------------------------
* The pairs are crossed so that qhi trips at (v2p - v2n) = t8 - t7 and qlo at t7 - t8.
.subckt ktm_quantizer v2p v2n t7 t8 p1 qhi qlo vdd vss
xhi  v2p v2n t7 t8 p1 qhi vdd vss ktm_quantizer_slice
xlo  v2p v2n t8 t7 p1 qlo vdd vss ktm_quantizer_slice
cwp1 p1  vss 10f                                                                             $ wire estimate, clock
cwv2p v2p vss 10f                                                                            $ wire estimate, input route
cwv2n v2n vss 10f                                                                            $ wire estimate, input route
.ends ktm_quantizer
