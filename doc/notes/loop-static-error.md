# Phase step taken from the loop's own static error

## Symptom

The first CI run of the whole transistor deck at tt stepped the reference so that the
first comparison was 25 ps late, but the loop's static error was 39 ps. The start was
therefore 14 ps on the other side of the lock point, and the 0.346 ps spread of the last
ten cycles was the pull-in slope of a loop still 5.6 ppm off, not a settled residual.

## Cause

The bench placed the step against zero error. A charge pump with an unequal drive of its
steering pairs settles where the net charge a cycle is zero, which is not zero error.

## Fix

Each transistor run now measures its static error before its long run. A pump-on probe
run from the lock voltage places the reference so that nine comparisons carry -40 to
+80 ps, dense about zero. At each comparison the bench takes the step of vctrl's average
over five tank periods, read 2 ns after the later edge so the pump's transient is over,
and adds back the charge that left through R1 in between (the mean of vctrl less the zero
node, over R1 times C2 as vctrl sees it). The static error is interpolated between the two
comparisons, in order of error, whose steps differ in sign. The long run then starts
30 ps late of it, and the bench fails unless the first error less the mean of the last
ten cycles is 30 ps within 3 ps.

The loop is still settling if the mean error moves between the last two ten-cycle
windows. The bench extends that change with the slowest closed-loop time constant of
the model fitted at the corner and prints the distance still to go as settle_drift_ps.

## Figures and the first attempt

The first probe placed six comparisons at +-24 and +-12 ps and fitted a straight line.
At tt (short plumbing run of the bench, 200 ns long run) it gave 40.4 ps, with steps of
+5.3 mV at -23 ps, +2.2 mV at +17 ps and +0.9 mV at both +26 and +34 ps. The pump's steps
flatten towards lock, so the line's zero was far from the loop's own: the long run,
placed at 71.0 ps, was pulling in towards about 54 ps when it ended. Hence the wider probe
and the interpolation between neighbours. The settling run's probe with the first
behavioural divider gave 60.9 ps and its 1 us run settled at 58.0 ps.
