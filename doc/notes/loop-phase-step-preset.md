# Loop bench: phase step computed far outside its pre-runs

## Symptom

A first 200 ns run of the whole transistor loop started with the feedback 3.09 ns early
instead of 30 ps late. The bench had preset vctrl to 0.03 V, because the band then gave
only 4.638 GHz at code 8 and 0.85 V, and the loop spent the whole run pulling in a phase
error of nearly half a reference period. The loop did correct in the right direction
(vctrl rose, so the oscillator slowed, while the feedback was early).

## Cause

The bench runs two short pre-runs with the pump off, at 0.85 V and 0.95 V. From them it
takes the oscillator's gain, the control voltage for 4.8 GHz and the error of the first
feedback edge after the divider's release. It then delays the reference after the
detector is enabled so that the first comparison is 30 ps late. The first-edge error was
interpolated linearly in vctrl, and at a preset 0.82 V away from the pre-runs this
extrapolation was off by about 3 ns.

## Fix

When the preset lies more than one pre-run step outside the two points, a third pre-run
at the preset measures the first-edge error there, and its frequency refines the preset.
A preset outside 0.3 to 1.4 V stops the bench with an error naming the band. A step that
would move the reference earlier by more than a third of a period takes the next edge
instead, so the reference edges never cross.
