# Divider and buffers: quadrature margin in the fixed-seed run

## Failure

The divider testbench now takes its three bias currents from vrbias instead of ideal 50 uA sources. In its first fixed-seed mismatch run at tt (`signoff sim signoff/odilc.toml divider --corner tt --samples 10`), sample 9 gave a quadrature error of 3.257 deg (I to Q), over the specification's 3 deg. With vrbias placed after the clock path in the deck, which is how the testbench stands now, sample 2 failed instead, at 3.089 deg (Ib to Qb). The duty cycles stayed between 49.04 and 50.15 %.

## Cause

vrbias adds devices to the netlist, so every sample draws a different mismatch for cmldiv and cml2cmos, and the earlier pass at 2.944 deg did not carry over. The nominal run (`--samples 0`) gives -0.114 deg (I to Q) and -0.050 deg (Ib to Qb), so there is no systematic error. Over the 14 samples of the two failing runs, the signed errors had a standard deviation of 1.84 deg (I to Q) and 1.65 deg (Ib to Qb). The part shared by I and Ib had 1.40 deg and the part of opposite sign 1.04 deg. At that spread a limit of 3 deg is missed in most draws of ten samples.

The shared part is a delay difference between the I and Q buffers. A nominal run with 52 uA into the I buffer and 50 uA into the Q buffer (ideal sources, scratch deck) moved both errors by +1.18 deg. The buffer's tail mirror copies its bias through a 2 um by 0.5 um diode, whose mismatch alone gives a few per cent of tail current between two buffers.

## Fix

The reference and tail devices of cml2cmos are now 4 um by 1 um (the tail is still 12 units, 0.6 mA). The gate area of the reference is four times larger, so its share of the mismatch halves. The same seeds at tt (the samples draw alike because the device count is unchanged) give these results:

| run at tt, 10 samples | rms of all 20 errors | shared part | opposite part | worst |
|---|---|---|---|---|
| 2 um by 0.5 um mirror | 1.60 deg | 1.39 deg | 0.90 deg | 3.089 deg |
| 4 um by 1 um mirror | 1.29 deg | 1.01 deg | 0.88 deg | 2.432 deg |

The first row uses nine samples, because the tenth was not logged. With the new mirror, the ten samples at each corner give:

| corner | worst quadrature | duty cycle range |
|---|---|---|
| tt | 2.432 deg | 49.02 to 50.13 % |
| slow | 2.912 deg | 50.19 to 51.61 % |
| fast | 1.731 deg | 48.25 to 49.09 % |

The margin is still small, at slow in particular, where the worst sample is in the part of opposite sign. A larger cut needs more area in the inverter chains of cml2cmos (the opposite part) and in the cmldiv latches and clock devices (the rest of the shared part), all at the minimum length of 0.15 um. A larger cmldiv also loads the tank, so the osc bench has to be rerun with it.
