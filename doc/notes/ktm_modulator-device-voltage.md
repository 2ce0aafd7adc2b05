# ktm_modulator: device voltages above the kit's 1.95 V at tt and ff_hot

## 1. Failure

The `stress` bench reads the largest gate-source, gate-drain and drain-source voltage of every MOS device over 32 full-scale cycles. In the clean-clone sign-off run it read 2.06 V at tt and 2.24 V at ff_hot, against 1.95 V and the 1.98 V supply, while ss_cold and ss_hot passed at 1.92 and 1.91 V. The post now also lists the ten devices with the largest voltage, each with its terminal pair and time.

## 2. Worst devices

The listing of the bench on the committed cells (extracted first integrator, other blocks schematic) gives these devices, in this order:

| Rank | tt | ff_hot |
|---|---|---|
| 1, 2 | `xclock.xbz.xmb`, `xmu`, 2.057 V gate-drain | the same, 2.238 V |
| 3, 4 | `xint2.xota.xl3`, `xl4`, 1.991 V | the same, 2.179 V |
| 5 to 10 | `xzb` inverter, `xbz.xhn`, the refp driver cascodes `xbpr.xmp` and `xbnr.xmp`, `xquant.xln1` | `xb1d.xmu`, `xzb`, `xb2dv.xmu`, `xb2v.xmu`, `xb2v.xmb` |

The first two are partly an artefact of the integration. The bench takes steps up to 4 ns, and a 0.1 ns clock edge falls in one or two steps of 75 to 90 ps, after which ngspice's trapezoidal rule rings from step to step on zsel (1.953, 1.704, 1.848, 1.770 V about the 1.80 V rail at tt). The same deck with Gear integration read 1.994 V at tt and 2.169 V at ff_hot, and then the worst device is the select latch of OTA2's clamp refresh (xl3, xl4), whose high node ph2b rises to 2.00 V at tt and 2.17 V at ff_hot. That node is held high only by a 0.42/0.5 um keeper.

## 3. Attempt on the clocks, the input switch and the quantizer

A copy of the tree with the following changes was run through the `stress`, `clocks`, `switches`, `quantizer` and `settle` benches at tt, ss_cold and ff_hot, and `levels` at tt:

1. Stack keepers on the series nodes of the code NANDs of ktm_clocks, driven by the complement of each code input, and code inverters of W 1/2 um.
2. In the refn boosted drivers, the top switch at half width and the mid-node keeper at 3 um. In the refp drivers, the discharge cascode at four times the pull-down width and a 3 um keeper.
3. In ktm_bootstrap, the clkd inverter and the mid-node keeper at twice the width.
4. In ktm_quantizer, two inverters between each comparator output and the thermometer sort, and keepers on the sort's series nodes.

| Corner | Committed cells (V) | Copy (V) |
|---|---|---|
| tt | 2.057 | 2.047 |
| ss_cold | 1.919 | 1.802 |
| ss_hot | 1.910 | 1.816 |
| ff_hot | 2.238 | 2.248 |

The copy removes the refp cascode, the code-NAND and the quantizer sort nodes from the ten worst devices, lowers the resistance of the vcm switches by 10 to 41% and the ss_cold settling time by 7%, and costs 0.3 to 0.4 uA of refp current and 74 to 103 ps of quantizer decision time. It does not meet either failing row, because the two worst devices at tt and ff_hot are the ringing zsel driver and the OTA2 latch, so it was not taken into this release and the whole-circuit sine was not run on it.

## 4. Next steps

The bench must first give a figure that rests on the circuit and not on the integration: a 50 ps maximum step around the edges, or Gear integration, both of which read the same devices within 10 mV. The OTA2 refresh latch then needs its high node held at vdd against the edge that lifts it, and the remaining drivers at ff_hot (`pass` of xb1v and xb2v, clkd of the input switches, and the quantizer latch node `sl`, 2.03 to 2.10 V) each need the same treatment. The changes of section 3 are the starting point.

## 5. After the limit detector change

With the changed limit detector of OTA2 the clean-clone sign-off run read 2.33 V at tt, 1.92 V at ss_cold, 1.86 V at ss_hot and 2.24 V at ff_hot. The new worst device at tt is the 1 uA release device of the positive clamp's enable (xpja), 2.33 V from drain to source, because its drain pa falls about 0.5 V below ground in the full-scale cycles, where the enable now opens and closes many times a cycle (see the note on the limit detector). The other devices of the listing are those of section 2.

## 6. After the phase-1 release of the clamp enable

The enable is now released in phase 1 only (see the note on the limit detector). On that cell alone the stress testbench read 2.036 V at tt, with the dac_z driver of ktm_clocks again the worst device. On the whole release tree, with a half latch on the enable gate, it read 2.31 V at tt, set by the enable gate pb falling 0.47 V below ground in phase 2 while the closed enable floats low. At ff_hot the whole tree (before the half latch) read 2.237 V, with the dac_z driver, a NAND stack node of the level decode, OTA2's refresh-select latch and the b1d and b2v drivers the ten worst. With Gear integration the release-only cell read 2.034 V at tt (quantizer sort, refp driver cascodes) and 2.158 V at ff_hot, so the row does not rest on the integration alone.
