* ============================================================================
* ktm_bootstrap.spice    bootstrapped NMOS input switch pair
* ============================================================================

.subckt ktm_bootstrap inp inn outp outn clk vdd vss

* clock and complement
* The sides start on clkd, one stage after clkb falls, so the bottom-plate
* pull-down is off before the input is connected to it.
XMCP clkb clk  vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the pull-downs of both sides
XMCN clkb clk  vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDP clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load, four small gates
XMDN clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* switch sides
XSP inp outp clkd clkb vdd vss ktm_bootstrap_side
XSN inn outn clkd clkb vdd vss ktm_bootstrap_side

.ends ktm_bootstrap

* ----------------------------------------------------------------------------
* one switch with its own gate bootstrap
* ----------------------------------------------------------------------------

.subckt ktm_bootstrap_side in out clk clkb vdd vss

* switch
XMS out gate in vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9  as=2.9  pd=20.58 ps=20.58 $ about 100 ohm at 1.1 V, ss_cold

* bootstrap capacitor, bottom plate on node x
XCB top x sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, about 15x the gate node
XMI x gate in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate to the input
XMJ x clk  in vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the bottom plate until the gate is up
XMX x clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ bottom plate to ground, as strong as the gate discharge
XMC top gate vdd top sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ recharge to vdd, well on top

* top plate onto the gate
XMT gate pass top top sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate rise in 1 ns
XMA pass gate x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds pass at the input level
XMB pass clk x vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts the turn-on
XMU pass clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ keeps the top switch off

* gate discharge
* The cascode keeps the pull-down within VDD while the gate sits at input plus
* VDD, and mid is held at vdd while the gate is high.
XMP gate vdd mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate fall in 0.5 ns
XMD mid clkb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK mid clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds mid at vdd

* wire estimate
CW1 top vss 5f

.ends ktm_bootstrap_side
