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

## Release error moved with the preset

The bench later took the lock voltage as a short extension of its two pump-off points and
moved the release error to it by the phase that the frequency change adds up to the first
feedback edge. At slow (loop bench, band 4) that move was 16 mV, about 2.9 MHz, and the
ten-cycle run's first comparison came 285 ps away from where it was placed. The I clock's
edges near the release sat 280 ps later than in the start run at the other preset, much more
than the 9 ps that 2.9 MHz adds over 16 ns, so the tank's phase at the release depends on its
start-up and not only on the frequency. The bench now runs its start run again at the
interpolated lock voltage until the free-running frequency there is within 0.5 MHz of
4.8 GHz, and every long run starts from that run's own preset and release error.
