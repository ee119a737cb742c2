# The tank's range on the extracted bank

The bank's layout adds capacitance that the schematic's wire estimates (20 fF on each tank
node, 1 fF on each switch node) did not hold. On the first extraction the bank bench read
199.2 fF across the tank at code 0 and tt, against 102.8 fF for the schematic without
estimates (about 113 fF with them), and one unit's step fell from 16.7 to 13.9 fF. Two
things caused it:

- Each off unit read about 10.4 fF instead of 6.4 fF. Most of the rise was 6.27 fF of
  coupling between the switch's source and drain fingers, which sits across the off switch
  in series with the two MIMs. The device generator puts met1 over the full height of every
  finger.
- The tank bus added about 31 fF across the tank: 22.0 fF from p to n between the two
  met5 strips, and 18.8 fF from each strip to vss.

With that bank the osc bench read 4.378 to 5.006 GHz at tt, 4.198 to 4.867 GHz at slow
and 4.544 to 5.116 GHz at fast (run 10 of the README). The slow corner's top missed the
4.90 GHz of cover_high by 33 MHz, while the fast corner's bottom kept 156 MHz below 4.70 GHz.

## Fixes

The switch's fingers now carry met1 only over the 60 % of each finger next to its own
strap, with drains ending at one strap and sources at the other, and the bus strips are
3 um wide with a 6 um gap instead of 4.5 um with 3 um. Source and drain now couple by
4.02 fF, p to n by 19.0 fF and each strip to vss by 18.5 fF (design note bank-layout). The
bank bench then read 183.1 fF at code 0 and a 14.73 fF step at tt, 196.3 and 17.57 fF at
slow and 170.0 and 12.21 fF at fast.

The tank was then re-centred. The fixed MIM across the tank in the vco cell went from 9.2 to
8.4 um square (about 30 fF less at tt). We chose the size from the first extraction's
osc figures, taking the tank as L against a total C that the two band ends and the
varactor's span give at each corner, and scaling the MIM by 2.23 fF/um2 at slow and 1.78
at fast. That predicted 4.999 GHz at the slow corner's top and 4.602 GHz at the fast
corner's bottom, and the osc bench read:

| figure | tt | slow | fast |
|---|---|---|---|
| cover_low (GHz) | 4.440 | 4.261 | 4.604 |
| cover_high (GHz) | 5.138 | 5.003 | 5.239 |
| band_overlap (% of a step) | 274 | 208 | 337 |
| linearity (R-squared) | 0.9982 | 0.9978 | 0.9986 |
| step (MHz) | 35.2 | 38.7 | 31.1 |
| Kvco near 4.8 GHz (MHz/V) | -197 | -196 | -194 |

The margins are now 103 MHz at the slow top and 96 MHz at the fast bottom, against 215 and
48 MHz on the schematic bank. The sum is 64 MHz less, because the extracted bank's steps
are smaller. The shorter met1 raises the switch's on-resistance by about 2 ohm, 9 % of the
device's own 24 ohm at tt. That is a hand estimate: the extraction holds capacitance only,
so no bench sees it.
