# ktm_clocks and ktm_bootstrap: discharge cascode above VDD

## Failure

The output of each boosted driver is discharged through an NMOS cascode (gate at vdd) above the clocked pull-down. A transient check of every terminal pair showed the cascode with 1.79 to 2.06 V from drain to source at ss_cold in the first cut, against a VDD of 1.62 V.

## Cause

While the output is high, the middle node floated to vdd less a threshold, so the cascode held the node voltage plus a threshold (up to 1.1 V + 0.8 V for the refp drivers) even in steady state. During the discharge the cascode works in saturation with its source near vdd less a threshold while its drain is still at the node plus VDD, so the same excess appears for the first few hundred picoseconds of each falling edge.

## Attempt

A 0.5 um PMOS on the complement now holds the middle node at vdd while the output is high, so in steady state the cascode sees only the node voltage. The transient excess is unchanged: up to 2.08 V for the refp drivers and 1.92 V for b1v at ss_cold, and 1.97 V in ktm_bootstrap at 1.1 V input. It remains unmet.

## Proposed fix

Grounding the bottom plate before the discharge starts would bring the output from the node plus VDD down to about VDD through the top switch, and the cascode would then start from VDD. This needs the discharge delayed by about 0.3 ns behind the bottom-plate pull-down, which delays the opening of the top-plate switches by the same amount and must be checked against the 0.5 ns by which the top plates open before the bottom plates.

## Rework about refn

The drivers of b1v, b2v, b1d, b2dv and dac_z now take refn (0.5 V) as their node, so the cascode starts each discharge from refn plus VDD. The transient check of every terminal pair found no cascode of these five drivers above 1.02 VDD at ss_cold or at ff_hot. The two drivers about refp (dac_pr, dac_nr) keep the excess, 2.09 V at ss_cold and 2.08 V at ff_hot, because they still start from 1.1 V plus VDD. Delaying their discharge behind the bottom-plate pull-down, as proposed above, was not tried in this rework.

