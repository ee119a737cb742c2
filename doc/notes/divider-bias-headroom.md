# CML divider: clock bias stack out of headroom

## Failure

The first cmldiv had a tail current source under the clock pair, the track and latch pairs above it, and the clock common mode taken from two stacked diode-connected nfets (the tail reference under a clock-pair replica). At tt the bias node sat at 1.81 V, above the 1.8 V supply: a 0.7 um lvt replica at 50 uA needs about 0.9 V and the tail reference another 0.84 V. Both clock devices were then in triode, the latches never saw a clock edge, and the divider did not toggle.

## Fix

The clock devices are now the tails. Each is a 20 um nfet whose gate is held at DC by a 20 kOhm res_high_po from the diode-connected reference (2.86 um, 50 uA), so it mirrors 0.35 mA at rest, and the tank couples in through 200 fF of cap_mim_m3_1. One device layer leaves the stack, and the clock swing switches the current directly. With the input running, the block draws 2.72 mA at tt (div_ma in the nominal divider testbench run).
