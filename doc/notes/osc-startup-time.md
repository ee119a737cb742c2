# Oscillator start-up after osc_en

When en is low, M5 pulls the tail mirror's gate (ibias) to vdd and the tail is off, while
vrbias keeps sinking its 50 uA from ibias. At wake the gate must fall by about 0.65 V, from
vdd to the bias point, and only the 50 uA is there to discharge it. The wake sequence waits
four logic cycles (53 ns at 75 MHz) before it releases the DAC, the pump and the divider, so
the tank must be at full swing by then.

## What failed

With the mirror at L 1u (M3 W 20u, M4 70 x W 20u) the gate holds about 12 pF. A scratch run
of the tank at tt, code 8 and 0.85 V, bias from vrbias, with en stepped at 2 ns, showed no
tail current until 60 ns, 1.5 mA at 100 ns, and 90 % of the final swing 131 ns after en.

## Fix

M3 and M4 are now L 0.5u with half the width (W 10u, so M4 is 70 x W 10u), a quarter of the
gate charge at the same ratio and current density. The osc bench's start-up run (200 ns,
code 8, 0.85 V, bias from vrbias, a 0.1 fC differential kick 1 ns after en in place of
noise) gives startup_ns = 34.96 at tt (`signoff sim signoff/odilc.toml osc --corner tt`).
The tail's flicker noise rises with the smaller gate area, which the noise model must
include when it is built.

A series switch in the tail's drain was tried first in a scratch run. It starts the tank in
about 1 ns, but M4 sits in triode with its full channel charge while off, so the drain's
fall at wake pulls the gate down through Cgd. The tail current overshot to 6 mA and took
about 80 ns to come back to 3.4 mA, with the swing at 1.33 V instead of 0.96 V.

The growth from the kick to full swing depends on the kick's size as its logarithm, so the
figure is an estimate of the start from noise. Most of the 35 ns is the mirror gate's fall.
