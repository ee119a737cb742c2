# Spur bench: static offset search under mismatch

## Design of the bench

The spur bench runs the transistor pfd, cp (code 7, bias from the vrbias cell) and lpf with the feedback edge moved by the loop's static phase offset, where the pump's net charge per reference cycle is zero. The 150 MHz component of vctrl over the last four of twelve cycles gives the ripple V, and a short run of the vco with its bank at band 8 and the coil gives Kvco from vctrl = 0.80 and 0.90 V. The level at 2.4 GHz is 20 log10(|Kvco| V / (2 x 150 MHz)) less 6 dB (model/spur.py). The offset search, a refining run and the ripple run are three transients of one deck, because a mismatch sample is the same only within one ngspice run.

## Failure

The first search took the charge at offsets 0 and +-10 ps and interpolated. In the first 8-sample run at tt, 7 samples failed because the zero lay outside +-10 ps: the mismatch draws put the charge at zero offset between -6.3 and +7.9 fC, so the static offsets ran from -72 to +66 ps.

## Fix

The search now extrapolates from the slope between +10 and -10 ps, takes the charge at that first estimate in a second short run, and makes one secant step through the charges at zero and at the first estimate. The ripple run then prints the charge per cycle that is left (offset_residual_fc).

A second failure showed at slow, in samples 3 and 7 of 8: the charge at -10 ps came out below the charge at zero (-8.58 against -8.46 fC in sample 3), so the slope had the wrong sign. The likely cause is the pump's trim loop, still settling in cycles 3 to 5, moving the charge from cycle to cycle by about as much as 10 ps of offset does. That was not traced inside the pump. The search now adds a fourth cycle at zero offset and takes the straight-line drift between the two zero cycles out of the +10 and -10 ps charges. With that, all 8 samples at slow ran (`signoff sim -j 2 signoff/odilc.toml spur --corner slow`, -102.8 to -80.5 dBc).

The residual matters for the ripple, because a net step on C2 every cycle adds its own 150 MHz part. In tt sample 2, a second step that reused the first slope left 1.08 fC a cycle and the ripple read 261 uV (-81.2 dBc). With the secant step the residual fell to 0.012 fC and the ripple to 159 uV (-85.5 dBc). Both runs are `signoff sim -j 2 --samples 2 signoff/odilc.toml spur --corner tt`.

## Charge integration

The charge per cycle is the difference of the running integral integ(i(vsense)) at the window ends. A windowed `meas ... integ` of the same current read 3 % less than the trapezoidal sum over the written time points in one run (7.89 against 8.12 fC), so the deck uses the running integral and the script repeats the search arithmetic from the written traces and fails when the two offsets differ by more than 0.1 ps.
