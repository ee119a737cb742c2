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

## Second cut: the inverter chains

With the 4 um by 1 um mirror the worst sample at slow was 2.912 deg, within 3 % of the limit. The buffers now have each inverter before the output stage at twice its former width, and the output pfets are 28 um (P/N 2.8). The coupling resistors are 16k. The coupling capacitors of the second stage are 200 fF, and those of the first stage stay at 100 fF. cmldiv and the input pair of cml2cmos are unchanged, so the tank sees the same load. The pair's outputs see a little more load through C20 and C40, which matters for cmldiv at the fast_hot crossing (below).

| device | before | now |
|---|---|---|
| M20, M40 (first inverter, pfet) | 6 um | 12 um |
| M21, M41 (first inverter, nfet) | 3 um | 6 um |
| R20, R40 | 31k | 16k |
| C21, C41 | 100 fF | 200 fF |
| R21, R41 | 31k | 16k |
| M22, M42 / M23, M43 (second inverter) | 10 / 5 um | 20 / 10 um |
| M24, M44 / M25, M45 (predriver) | 12 / 6 um | 24 / 12 um |
| M26, M46 (output pfet) | 26 um | 28 um |

### Where the mismatch sits

The kit's mismatch model moves only the threshold of each transistor, by a sigma that scales as one over the root of its area. A scratch study at slow offset the gate of one transistor at a time by 20 mV in a nominal run of the testbench cut at 14 ns, and scaled the change in quadrature by that transistor's sigma. Adding up the squares over both buffers gives 1.18 deg rms for the part shared by I and Ib and 0.72 deg rms for the part of opposite sign. The output mirrors of vrbias were not covered.

| devices | share of the shared part | share of the opposite part |
|---|---|---|
| cml2cmos first inverters (M20, M21, M40, M41) | 56 % | 57 % |
| cmldiv clock devices (M11, M12, M21, M22) | 21 % | 0 % |
| cml2cmos reference and tail (M1, M2) | 10 % | 0 % |
| cml2cmos second inverters | 6 % | 12 % |
| cml2cmos predrivers | 5 % | 15 % |
| cml2cmos input pair (M3, M4) | 0 % | 8 % |
| cml2cmos output stages | 1 % | 4 % |

The first inverter is sensitive because its feedback resistor holds the mean of its output at the mean of its input, not its input at the trip point. With about 0.5 V of swing at its input, by our estimate only two thirds of a trip offset is taken out, and the rest moves one edge.

Part of the error at slow is not mismatch. The nominal run at slow gives -0.332 deg (I to Q) and +0.278 deg (Ib to Qb), and the mean of the part of opposite sign over the ten samples is -0.31 deg. This is the tail of the coupling networks' settling, which the testbench still sees after 8 ns. In a scratch nominal run at slow, the duty cycle of the Q buffer was 53.8 % from 4 to 7 ns, 52.1 % from 7 to 10 ns and 51.2 % from 10 to 14 ns. With R20 and R40 at 16k the first time constant drops to about 2.4 ns, and the nominal run at slow gives -0.131 and +0.059 deg.

### Attempts

Each row is `signoff sim` of the divider testbench at slow with ten samples, with the cells of commit 8fe2d50 and the listed cml2cmos, through a scratch configuration. The device count never changed, so every sample draws the same mismatch in each row. The rms is taken over the ten samples of (I to Q + Ib to Qb)/2 for the shared part and of the half difference for the opposite part. The buffer current is the mean of vdd_buf over the ten samples, for both buffers.

| cml2cmos | worst | rms of all 20 | shared | opposite | duty cycle | buffer current |
|---|---|---|---|---|---|---|
| before | 2.912 deg | 1.432 deg | 1.004 deg | 1.022 deg | 50.19 to 51.61 % | 5.497 mA |
| first inverters doubled, C20 and C40 200 fF, R20 and R40 16k | 2.673 deg | 1.135 deg | 0.768 deg | 0.835 deg | 50.50 to 51.86 % | 5.762 mA |
| the same, output pfets 24 um, M1 and M2 8 um wide | 2.749 deg | 1.143 deg | 0.782 deg | 0.833 deg | 49.84 to 51.22 % | 5.723 mA |
| first three inverters doubled, all coupling 200 fF and 16k, output pfets 28 um | 2.268 deg | 1.054 deg | 0.771 deg | 0.719 deg | 50.51 to 51.58 % | 6.798 mA |
| the same with C20 and C40 at 100 fF (now) | 2.016 deg | 1.006 deg | 0.758 deg | 0.661 deg | 50.51 to 51.45 % | 6.794 mA |

Doubling the first inverters alone met 2.7 deg only just, and moved the duty cycle at slow up to 51.86 %. Narrower output pfets brought the duty cycle back but pushed the worst sample over 2.7 deg. That sample (7 at slow) was taken apart by rerunning it with the mismatch of one group of devices set to zero, which leaves every other device's draw as it was. With the first inverters doubled, its opposite part of -1.835 deg held -0.35 deg of the settling tail, -0.45 deg from the predrivers, -0.40 deg from the second inverters, -0.28 deg from the output stages, -0.22 deg from the reference, tail and input pair, and only -0.13 deg from the first inverters. That is why the second inverters and predrivers were doubled too.

The fourth row stopped the divider in sample 8 of the fast_hot crossing (ff, 1.71 V, 125 C). With 200 fF on an and ap, cmldiv never started dividing in that sample, and the ip to in swing after 16 ns was 0.031 V. The cml2cmos from before and the one now both give 1.08 V there. So C20 and C40 stay at 100 fF.

### Results

The same ten samples at each corner, before and now, from `signoff sim` of the divider testbench at tt, slow and fast through the scratch configuration. The figures before reproduce runs 3 and 12 exactly.

| corner | worst before | worst now | rms of all 20, before | now | duty cycle before | duty cycle now | buffer current before | now |
|---|---|---|---|---|---|---|---|---|
| tt | 2.432 deg | 1.863 deg | 1.291 deg | 0.883 deg | 49.02 to 50.13 % | 49.11 to 49.92 % | 5.598 mA | 6.911 mA |
| slow | 2.912 deg | 2.016 deg | 1.432 deg | 1.006 deg | 50.19 to 51.61 % | 50.51 to 51.45 % | 5.497 mA | 6.794 mA |
| fast | 1.731 deg | 1.142 deg | 0.923 deg | 0.599 deg | 48.25 to 49.09 % | 48.45 to 49.08 % | 5.874 mA | 7.408 mA |

The worst sample is now 33 % below the limit at slow. The buffers take 1.31 mA more at tt, which is about 2.4 mW at 1.8 V. The whole transistor deck was not rerun, so the power row does not include it yet.

### Crossings

Two crossings were run with the same ten samples, before and now, through scratch configurations that add their corners.

| crossing | worst before | worst now | duty cycle before | duty cycle now |
|---|---|---|---|---|
| fast_hot (ff, 1.71 V, 125 C), nine samples | 2.037 deg | 1.604 deg | 50.69 to 51.59 % | 50.77 to 51.44 % |
| slow_cold (ss, 1.71 V, -40 C), ten samples | 13.04 deg | 8.85 deg | 45.72 to 54.67 % | 47.20 to 50.11 % |

At fast_hot, cmldiv does not divide at all in sample 6 with either cml2cmos (0.12 V of ip to in swing after 16 ns), so the testbench fails there. At slow_cold, vrbias gives each buffer about 30 uA instead of 47 to 49 uA at tt and slow (sample 1), so the CML stage swings less and its edge depends on its tail current. Taking apart sample 6 now (+8.56 deg shared) puts +4.7 deg on the reference, tail and input pair of cml2cmos, +2.9 deg on vrbias and tspc16, and only -0.5 deg on cmldiv. Both crossings need their own work, on the bias at cold and on cmldiv at ff and 125 C.

## Another draw: the tail reference's devices

The oscillator's tail reference added its loop's devices to vrbias, which the divider testbench
holds, so every sample draws a different mismatch again. In CI (the README's run 22) the
worst of the ten samples at slow is 2.860 deg, against 2.016 deg before, and 2.574 and
1.604 deg at tt and fast. The divider's bias currents (ib_div, ib_bufi, ib_bufq) did not
move, so the circuit is the one above. A second seed shows that the draw moved and the
design did not: `signoff sim signoff/odilc.toml divider --corner slow --seed 2` on the tree
before the tail reference (commit a79df89) and on the tree with it (commit 9233ff0).

| tree | seed | worst quadrature at slow | sigma over the ten samples | run |
|---|---|---|---|---|
| before the tail reference | 1 | 2.016 deg | | README's run 18 (CI) |
| before the tail reference | 2 | 1.829 deg (sample 20005) | 0.420 deg | the command above |
| with the tail reference | 1 | 2.860 deg | | README's run 22 (CI) |
| with the tail reference | 2 | 1.885 deg (sample 20003) | 0.411 deg | the command above |

The samples of the two trees are uncorrelated (seed 2, sample 20005 reads 1.829 and
1.342 deg, sample 20003 0.506 and 1.885 deg), and the spread is the same. With a
per-sample worst error whose sigma is about 0.42 deg over a mean near 1 deg, the worst of
ten lies between about 1.8 and 2.9 deg depending on the draw, so the 2.860 deg of this draw
is within 5 % of the limit without a change of circuit. The next cut is the one named
above, more gate area in the first inverters of cml2cmos and in the clock devices of
cmldiv, which costs buffer power and tank load.
