# ktm_bootstrap: bootstrapped input switch pair

## 1. Design

Each side is an NMOS switch of 10/0.15 um whose gate is lifted to the input plus VDD while clk is high. A 0.5 pF cap_mim_m3_1 (16 x 16 um) is charged to VDD while clk is low, with its bottom plate x grounded and its top plate charged from vdd through a PMOS whose well is the top plate. When clk rises, a PMOS connects the top plate to the switch gate, and an NMOS driven by that gate connects x to the input, so the gate follows the input at a fixed distance of about 0.93 VDD. The gate is discharged through an NMOS cascode whose gate is at vdd, and its middle node is held at vdd while the switch is closed.

The cell uses clk and makes two local copies: clkb (one inverter) and clkd (a second inverter). The discharge and the x pull-down run on clkb. The start of the gate rise (node pass pulled to x, x joined to the input by a start device) runs on clkd, so the x pull-down is already off when the input is connected. The cell holds 28 transistors and two capacitors.

The sampling instant is set by the top-plate switches, which open about 0.5 ns before clk falls, so only the resistance while tracking matters here. The charge that each side draws from the input at turn-on (the bottom plate of the 0.5 pF capacitor moving from 0 V to the input) is supplied through the 500 ohm source and settles within the phase.

## 2. Ports

The ports are listed below.

| Port | Direction | Description |
|---|---|---|
| inp, inn | analog in | input legs, 0.5 to 1.1 V |
| outp, outn | analog out | Cs bottom plates (clk = p1d) or Cff left plates (clk = p2d) |
| clk | in | closed while high, 0 to VDD |
| vdd, vss | supply | |

## 3. Performance

The switches testbench drives the cell from ktm_clocks (clk = p1d), loads each output with 1.16 pF, and injects 50 uA into the output for 15 ns in the closed phase. The on-resistance is the change of the drop across the switch divided by the current, so the offset of the tracking node cancels. The figures below were printed by `signoff sim` at each corner.

| Figure (ohm) | tt | ss_cold | ss_hot | ff_hot | Bar |
|---|---|---|---|---|---|
| ron_boot_0v5_ohm | 85.3 | 87.8 | 136.2 | 100.8 | |
| ron_boot_0v8_ohm | 88.8 | 93.7 | 143.9 | 103.5 | |
| ron_boot_1v1_ohm | 91.9 | 99.1 | 150.8 | 105.7 | |
| ron_boot_ohm (worst) | 91.9 | 99.1 | 150.8 | 105.7 | below 200 |

The resistance changes by 8% over the 0.6 V span at tt and by 11% at ss_hot, the remaining body effect of the switch.

## 4. Device voltages

A transient check of every terminal pair at ss_cold found no pair above 1.70 V (5% over VDD, at the edges) except the gate-discharge cascode, which sees the input plus its threshold, up to 1.97 V, for the first few hundred picoseconds of the discharge. The same check at ff_hot found no pair above 2.03 V (2% over VDD). The gate node and the top-plate well sit at up to the input plus VDD (2.9 V at ff_hot) against the substrate through the drain junction of the cascode and the well junction. These are reverse-biased junctions, not gate oxide, but they are above VDD and are listed here to be judged.
