# ktm_trim_dac: static logic that doubled the whole-circuit run time

## Failure

With the first cut of the trim DAC (158 transistors, a NAND gate and four transmission gates for each unit group), five whole-circuit cycles took 9.8 s of CPU at tt against 5.1 s with the DAC replaced by a bare divider. The 2112-cycle sine run would not have fitted CI.

## Cause

ngspice evaluates every transistor at every iteration, whether its terminals move or not, so the static code multiplexer and decode cost as much as the switches. Bypassing unchanged devices (option bypass) saved only 10%.

## Fix

The plates of a selected group now follow one of two shared moving lines, and only the four switches that drive those lines move each cycle. The sign bit swaps the lines that each group chooses between, so the magnitude bits drive the group switches directly and no decode remains. The cell went from 158 to 114 transistors. The charge per code, measured at codes 0, 1, 31, 32, 33, 62 and 63, still steps by 0.384 fC (0.384 mV at the input).

## Note

A cap_mim_m3_1 of w = l = 1.55 um gave 5.8 fF, not 4.8 fF, because the kit adds 0.15 um to each edge. The units are drawn at 1.4 um.
