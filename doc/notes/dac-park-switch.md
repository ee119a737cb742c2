# DAC: park switch too resistive, then too leaky

## Symptom

With a minimum-size switch (nfet 1 µm, pfet 2 µm, both L 0.3 µm) the park switch measured 13 kΩ at vctrl = 0.85 V (tt), more than the ladder's own 10 kΩ. After widening it with L 0.15 µm devices the on-resistance was fine, but the open switch leaked 4.7 nA into vctrl at the slow corner (code 63 against vctrl = 0.45 V).

## Cause

In the middle of the window both devices are close to threshold: the nfet's gate is only 0.95 V above the channel and its threshold is raised by the body effect, and the pfet has only 0.85 V of gate drive. The leakage came from the pfet, not the nfet. With its gate at vdd and its source on the DAC output at 1.68 V, the 0.15 µm pfet conducts through drain-induced barrier lowering across the 1.2 V it holds off at 125 °C.

## Fix

The pfet is 3 x 5 µm at L 0.3 µm and the nfet 5 µm at L 0.15 µm. The worst on-resistance over the window is now 2.7 kΩ (slow, 0.85 V) and 2.5 kΩ (fast, 1.25 V), the worst leakage 120 pA (slow), and the open switch adds 9.5 to 11.4 fF to vctrl.
