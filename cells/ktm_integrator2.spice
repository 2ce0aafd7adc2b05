* ============================================================================
* ktm_integrator2.spice    second integrator, folded-cascode OTA and SC CMFB
* ============================================================================

* ----------------------------------------------------------------------------
* OTA2 with bias, common-mode feedback and output limit
* ----------------------------------------------------------------------------
* sa drives v2p inverted, sb drives v2n inverted. The common-mode node is split into
* its capacitor side (cmfb) and its gate side (cmfbg) so that a testbench can open the
* loop, and the clamp and detector gates (ga, gb, gda, gdb) are brought out so that it
* can hold them.
.subckt ktm_integrator2_ota sa sb v2p v2n cmfb cmfbg ga gb gda gdb vbn refp refn vcm ib3 ib4 b1v b2v n1 n2 vdd vss

* bias from the two 10 uA sinks
xpb0  ib3  ib3  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 10 uA reference
xpbc  ib4  ib4  vdd vdd sky130_fd_pr__pfet_01v8 w=2   l=1   ad=0.58 as=0.58 pd=4.58 ps=4.58    $ cascode gate, weak so the sources keep 0.2 V
xpb1  vbn  ib3  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 10 uA to the NMOS reference
xnb1  vbn  vbn  vss vss sky130_fd_pr__nfet_01v8 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ tail and sink reference
xpb2  vbnc ib3  vdd vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 10 uA to the cascode reference
xnb2  vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=2   ad=0.15 as=0.15 pd=1.58 ps=1.58    $ NMOS cascode gate

* input pair and tail
xn0   tail vbn  vss  vss sky130_fd_pr__nfet_01v8 w=12  l=0.5 ad=3.48 as=3.48 pd=24.6 ps=24.6    $ 60 uA tail, sets the slew current the clamp must absorb
xn1   fa   sa   tail vss sky130_fd_pr__nfet_01v8 w=30  l=0.3 ad=8.7  as=8.7  pd=60.6 ps=60.6    $ 0.6 mS at 30 uA, weak inversion
xn2   fb   sb   tail vss sky130_fd_pr__nfet_01v8 w=30  l=0.3 ad=8.7  as=8.7  pd=60.6 ps=60.6    $ 0.6 mS at 30 uA, weak inversion

* folded cascode
xp3   fa   ib3  vdd  vdd sky130_fd_pr__pfet_01v8 w=32  l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6    $ 60 uA source
xp4   fb   ib3  vdd  vdd sky130_fd_pr__pfet_01v8 w=32  l=0.5 ad=9.28 as=9.28 pd=64.6 ps=64.6    $ 60 uA source
xp5   v2p  ib4  fa   vdd sky130_fd_pr__pfet_01v8 w=27  l=0.5 ad=7.83 as=7.83 pd=54.6 ps=54.6    $ cascode, L 0.5 um for output resistance at 125 C
xp6   v2n  ib4  fb   vdd sky130_fd_pr__pfet_01v8 w=27  l=0.5 ad=7.83 as=7.83 pd=54.6 ps=54.6    $ cascode, L 0.5 um for output resistance at 125 C
xn7   v2p  vbnc ca   vss sky130_fd_pr__nfet_01v8 w=6   l=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6    $ cascode
xn8   v2n  vbnc cb   vss sky130_fd_pr__nfet_01v8 w=6   l=0.3 ad=1.74 as=1.74 pd=12.6 ps=12.6    $ cascode
xn9   ca   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=3   l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ 15 uA fixed sink
xn10  cb   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=3   l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ 15 uA fixed sink
xn11  ca   cmfbg vss  vss sky130_fd_pr__nfet_01v8 w=3   l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ 15 uA common-mode control
xn12  cb   cmfbg vss  vss sky130_fd_pr__nfet_01v8 w=3   l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ 15 uA common-mode control

* switched-capacitor common-mode feedback
xcca  v2p  cmfb sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33                                    $ 60 fF sense
xccb  v2n  cmfb sky130_fd_pr__cap_mim_m3_1 w=5.33 l=5.33                                    $ 60 fF sense
xcra  rta  rba  sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72                                    $ 30 fF refresh
xcrb  rtb  rbb  sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72                                    $ 30 fF refresh
* Switches on v2p, v2n and vcm are transmission gates. The boosted NMOS gate
* reaches only refn + VDD, so above about 1 V the PMOS half (gate at 0) carries
* the charge at the slow cold corner.
xs1   rta  b1v  v2p  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs1p  rta  n1   v2p  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ below 10 kohm up to 1.3 V
xs2   rba  b1v  cmfb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs3   rtb  b1v  v2n  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs3p  rtb  n1   v2n  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4   rbb  b1v  cmfb vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs5   rta  b2v  vcm  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs5p  rta  n2   vcm  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6   rba  b2v  vbn  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs7   rtb  b2v  vcm  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs7p  rtb  n2   vcm  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8   rbb  b2v  vbn  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output limit
* Each clamp runs from one output to the other, with its gate tied through 200 fF
* to its drain output, so it acts as a diode shifted by the tie voltage. The tie
* capacitor is refreshed in phase 1 from two capacitors that sample the replica
* gate against refn and against vcm in phase 2. The tie voltage becomes grep less
* a weighted mean of refn and vcm, which puts the clamp at the replica density
* near 0.3 V. The clamp is wide so that it is still in weak inversion at 40 uA.
* A clamp that conducts at small V2 loads OTA2 to a gain near 30 at 125 C, so
* each clamp is left open by a PMOS switch in its drain until a detector sees V2
* within about 40 mV of the limit. The open clamp is held at Vds 0 so that it
* carries no current while the tie settles. xka and xkb barely conduct at ss_hot,
* with their sources near 1 V, so an always-on PMOS holds the clamp drain as well.
* Without it the drain, kicked by the clamp gate at each V2 step, discharged into
* the output through phase 2 and the C21 gain at ss_hot was up to 0.5 % lower.
xca   ma   ga   v2n  vss sky130_fd_pr__nfet_01v8 w=48  l=0.3 ad=13.9 as=13.9 pd=96.6 ps=96.6  $ 40 uA in weak inversion, L 0.3 um against DIBL
xcb   mb   gb   v2p  vss sky130_fd_pr__nfet_01v8 w=48  l=0.3 ad=13.9 as=13.9 pd=96.6 ps=96.6  $ 40 uA in weak inversion, L 0.3 um against DIBL
xea   ma   pa   v2p  vdd sky130_fd_pr__pfet_01v8 w=24  l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6  $ enable, in the drain where the clamp stays saturated
xeb   mb   pb   v2n  vdd sky130_fd_pr__pfet_01v8 w=24  l=0.15 ad=6.96 as=6.96 pd=48.6 ps=48.6  $ enable, in the drain where the clamp stays saturated
xka   ma   pa   v2n  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ holds the open clamp at Vds 0
xkb   mb   pb   v2p  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58  $ holds the open clamp at Vds 0
xha   ma   vss  v2n  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper, weak so that it barely loads the enabled clamp
xhb   mb   vss  v2p  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ keeper, weak so that it barely loads the enabled clamp
xcta  v2p  ga   sky130_fd_pr__cap_mim_m3_1 w=9.78 l=9.78                                    $ 200 fF tie, halves the droop from the clamp gate
xctb  v2n  gb   sky130_fd_pr__cap_mim_m3_1 w=9.78 l=9.78                                    $ 200 fF tie, halves the droop from the clamp gate

* limit detectors
* Each detector is a copy of the replica on a tie of its own, refreshed with more
* weight on refn than the clamp tie, so its gate sits about 35 mV above the
* clamp's. It trips when it takes the 2.5 uA margin of its folded cascode, near
* the replica density, so the trip stays a fixed voltage below the limit at every
* temperature. The two stages after it close the enable switch 1 to 2 ns later.
* Its leak at V2 = 0 is the only load the limit adds to OTA2.
xda   da   gda  v2n  vss sky130_fd_pr__nfet_01v8 w=3   l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ the replica's size, trips near its density
xdb   db   gdb  v2p  vss sky130_fd_pr__nfet_01v8 w=3   l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ the replica's size, trips near its density
xpda  da   ib3  vdd  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 10 uA source
xpdb  db   ib3  vdd  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58    $ 10 uA source
xgda  ena  ib4  da   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ cascode
xgdb  enb  ib4  db   vdd sky130_fd_pr__pfet_01v8 w=2   l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ cascode
xnca  ena  vbnc nsa  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ sink cascode, keeps the trip at 125 C
xnda  nsa  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ 7.5 uA sink, sets the trip
xncb  enb  vbnc nsb  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ sink cascode, keeps the trip at 125 C
xndb  nsb  vbn  vss  vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58    $ 7.5 uA sink, sets the trip
xia   xa   ena  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ small gate, ena must fall 1 V at ss_cold
xib   xb   enb  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ small gate, enb must fall 1 V at ss_cold
xnia  xa   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 2.5 uA release, above the driver leakage at ff_hot
xnib  xb   vbn  vss  vss sky130_fd_pr__nfet_01v8 w=1   l=1   ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 2.5 uA release, above the driver leakage at ff_hot
xja   pa   xa   vss  vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ pulls the enable gate down in 0.2 ns
xjb   pb   xb   vss  vss sky130_fd_pr__nfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.6 ps=16.6    $ pulls the enable gate down in 0.2 ns
* The enable is released in phase 1 only. Released at any time, it chattered
* in overload at 125 C, where the closed clamp holds V2 below the trip. A
* half latch holds the open enable at vdd in phase 2, where the release is off
* and the 24 um gate would otherwise float and follow V2.
xpja  pa   ib3  rla  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA release
xqa   rla  ph1b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ release gate, phase 1
xpjb  pb   ib3  rlb  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 1 uA release
xqb   rlb  ph1b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ release gate, phase 1
xwan  wa   pa   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwap  wa   pa   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwak  pa   wa   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak keeper, xja overrides it
xwbn  wb   pb   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwbp  wb   pb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwbk  pb   wb   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1   ad=0.12 as=0.12 pd=1.42 ps=1.42    $ weak keeper, xjb overrides it
xcda  v2p  gda  sky130_fd_pr__cap_mim_m3_1 w=4.89 l=4.89                                    $ 50 fF detector tie
xcdb  v2n  gdb  sky130_fd_pr__cap_mim_m3_1 w=4.89 l=4.89                                    $ 50 fF detector tie

* clamp replica
xpr   grep ib3  vdd  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ 2.5 uA replica current
xnr   grep grep refn vss sky130_fd_pr__nfet_01v8 w=3   l=0.3 ad=0.87 as=0.87 pd=6.58 ps=6.58    $ clamp density at 40 uA

* refresh phases at vdd level
* The clamp gates sit at 1.5 to 1.7 V, above what the boosted phases pass, so the
* gate-side switches are PMOS. A small latch turns n1 and n2 into selects that
* change state only when a phase starts, which keeps the two PMOS switches from
* conducting together in the phase gaps. Its gates see vdd-level phases only.
xl1   ph2b n1   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2   ph1b n2   vdd  vdd sky130_fd_pr__pfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3   ph1b ph2b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, the PMOS sets the state
xl4   ph2b ph1b vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, the PMOS sets the state
xl5   ph1b ph2b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the high side in the gaps, which coupling took to 2.07 V at tt
xl6   ph2b ph1b vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the high side in the gaps

* tie refresh
xcna  rna  gra  sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72                                    $ 30 fF from refn, sets the limit
xcva  rva  gra  sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45                                    $ 27 fF from vcm, sets the limit
xcnb  rnb  grb  sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72                                    $ 30 fF from refn, sets the limit
xcvb  rvb  grb  sky130_fd_pr__cap_mim_m3_1 w=3.45 l=3.45                                    $ 27 fF from vcm, sets the limit
xcdna rna  grda sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72                                    $ 30 fF from refn, detector tie
xcdva rva  grda sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04                                    $ 20 fF from vcm, puts the trip 35 mV under the limit
xcdnb rnb  grdb sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72                                    $ 30 fF from refn, detector tie
xcdvb rvb  grdb sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04                                    $ 20 fF from vcm
xs9   gra  ph2b grep vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs10  grb  ph2b grep vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs11  gra  ph1b ga   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs12  grb  ph1b gb   vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs21  grda ph1b gda  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58    $ detector tie
xs22  grdb ph1b gdb  vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58    $ detector tie
xs23  grda ph2b grep vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs24  grdb ph2b grep vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs13  rna  b2v  refn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs14  rnb  b2v  refn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs15  rva  b2v  vcm  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs15p rva  n2   vcm  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs16  rvb  b2v  vcm  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs16p rvb  n2   vcm  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs17  rna  b1v  v2p  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs17p rna  n1   v2p  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs18  rva  b1v  v2p  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs18p rva  n1   v2p  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs19  rnb  b1v  v2n  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs19p rnb  n1   v2n  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs20  rvb  b1v  v2n  vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
xs20p rvb  n1   v2n  vdd sky130_fd_pr__pfet_01v8 w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
cwop  v2p  vss  20f                                                                          $ wire estimate, output
cwon  v2n  vss  20f                                                                          $ wire estimate, output
.ends ktm_integrator2_ota

* ----------------------------------------------------------------------------
* Branch capacitors, feedback capacitors and switches
* ----------------------------------------------------------------------------
.subckt ktm_integrator2_network v1p v1n cffp cffn sa sb v2p v2n refp refn vcm b1v b2v b1dv b2dv b1dt n1 n2 n1d n2d dac_pr dac_nr dac_pn dac_nn dac_z vdd vss

* feedback capacitors
* Every capacitor of a ratio has the perimeter-to-area ratio of the 200 fF unit
* square, so that the edge bias of the MIM corners (0.055 to 0.245 um) moves all
* of them by the same fraction. With a single square Cf2 the C21 gain moved by
* -0.7 % at cap low and +0.6 % at cap high.
xcfa1 sa   v2p  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips
xcfa2 sa   v2p  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips
xcfa3 sa   v2p  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips
xcfa4 sa   v2p  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips
xcfa5 sa   v2p  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips
xcfb1 sb   v2n  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips
xcfb2 sb   v2n  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips
xcfb3 sb   v2n  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips
xcfb4 sb   v2n  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips
xcfb5 sb   v2n  sky130_fd_pr__cap_mim_m3_1 w=23.51 l=6.19                                   $ Cf2 1.5 pF in five 300 fF strips

* branch capacitors, C21 and Cff crossed, Cd2 straight
xc21a1 l21a ra  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                    $ C21 400 fF in two units
xc21a2 l21a ra  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                    $ C21 400 fF in two units
xc21b1 l21b rb  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                    $ C21 400 fF in two units
xc21b2 l21b rb  sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                    $ C21 400 fF in two units
xcffa cffn ra   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                    $ Cff 200 fF
xcffb cffp rb   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                    $ Cff 200 fF
xcd2a lda  ra   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                    $ Cd2 200 fF
xcd2b ldb  rb   sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85                                    $ Cd2 200 fF

* right plates
* Every switch on a node near 1 V is a transmission gate: the NMOS gate rises to
* refn + VDD only, and the PMOS half (gate at 0) carries the upper part of the range.
xsr1  ra   b1v  vcm  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 800 fF to vcm
xsr1p ra   n1   vcm  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 1.3 kohm at 0.98 V, ss_cold
xsr2  rb   b1v  vcm  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 800 fF to vcm
xsr2p rb   n1   vcm  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr3  ra   b2v  sa   vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 800 fF to the summing node
xsr3p ra   n2   sa   vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsr4  rb   b2v  sb   vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 800 fF to the summing node
xsr4p rb   n2   sb   vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* C21 left plates
* V1 swings from 0.7 to 1.25 V on each side, so both halves are needed: the NMOS
* alone stalled near 1.1 V at ss_cold. In phase 1 each plate is reset to vcm,
* the common mode of V1, so the pair brings no common-mode charge into sa and sb.
xsv1  l21a b2dv v1n  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 400 fF
xsv1p l21a n2d  v1n  vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ below 3 kohm over the swing
xsv2  l21b b2dv v1p  vss sky130_fd_pr__nfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv2p l21b n2d  v1p  vdd sky130_fd_pr__pfet_01v8 w=8   l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsv3  l21a b1dv vcm  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsv3p l21a n1d  vcm  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv4  l21b b1dv vcm  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsv4p l21b n1d  vcm  vdd sky130_fd_pr__pfet_01v8 w=4   l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cff left-plate short
xsu1  cffp b1dt cffn vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Cd2 left plates and DAC
xsd1  lda  b1dt ldb  vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd2  lda  dac_z ldb vss sky130_fd_pr__nfet_01v8 w=2   l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd3  lda  dac_pr refp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd4  ldb  dac_nr refp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd5  lda  dac_pn refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsd6  ldb  dac_nn refn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire estimates
cwsa  sa   vss  10f                                                                          $ wire estimate, summing node
cwsb  sb   vss  10f                                                                          $ wire estimate, summing node
cwra  ra   vss  10f                                                                          $ wire estimate, right plates
cwrb  rb   vss  10f                                                                          $ wire estimate, right plates
.ends ktm_integrator2_network

* ----------------------------------------------------------------------------
* Second integrator
* ----------------------------------------------------------------------------
.subckt ktm_integrator2 v1p v1n cffp cffn v2p v2n refp refn vcm ib3 ib4 b1v b2v b1dv b2dv b1dt n1 n2 n1d n2d dac_pr dac_nr dac_pn dac_nn dac_z vdd vss
xnetwork v1p v1n cffp cffn sa sb v2p v2n refp refn vcm b1v b2v b1dv b2dv b1dt n1 n2 n1d n2d dac_pr dac_nr dac_pn dac_nn dac_z vdd vss ktm_integrator2_network
xota     sa sb v2p v2n cmfb cmfb ga gb gda gdb vbn refp refn vcm ib3 ib4 b1v b2v n1 n2 vdd vss ktm_integrator2_ota

* clock wire estimates
cwb1v  b1v  vss 15f                                                                          $ wire estimate, clock
cwb2v  b2v  vss 15f                                                                          $ wire estimate, clock
cwb1dv b1dv vss 10f                                                                          $ wire estimate, clock
cwb2dv b2dv vss 10f                                                                          $ wire estimate, clock
cwb1dt b1dt vss 10f                                                                          $ wire estimate, clock
cwn1   n1   vss 10f                                                                          $ wire estimate, clock
cwn2   n2   vss 10f                                                                          $ wire estimate, clock
cwn1d  n1d  vss 10f                                                                          $ wire estimate, clock
cwn2d  n2d  vss 10f                                                                          $ wire estimate, clock
.ends ktm_integrator2
