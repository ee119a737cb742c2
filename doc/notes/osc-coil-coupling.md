# Coil halves coupled with the wrong sign

## Cause

The coil model was first written with both halves running from the outer terminal
towards the centre tap (`p` to the tap, then `n` to the tap) and a positive coupling
factor. A differential current runs through the second half in the opposite sense,
so the mutual term subtracted instead of adding. The AC check gave an inductance of
0.4 nH across `p` and `n` and a Q of 4 at 4.8 GHz instead of 1.2 nH and 12.

## Fix

The second half now runs from the tap to `n`, so both halves carry the differential
current in the same sense and the mutual term adds: 0.4 nH + 0.4 nH + 2 x 0.5 x 0.4 nH
= 1.2 nH. The AC check of the coil alone now gives the inductance and Q below.

| temperature | reactance at 4.8 GHz | Q at 4.8 GHz |
|---|---|---|
| -40 C | 36.58 ohm | 12.00 |
| 27 C | 36.58 ohm | 11.10 |
| 125 C | 36.58 ohm | 10.01 |
