# Bank layout

The bank is drawn by layout/bank.tcl from the kit's Magic device generators, with plain
paint for the wiring. Its sixteen units sit in eight rows of 12.4 um, one unit on each side
of the tank bus in every row. The bus is two met5 strips, 3 um wide and 6 um apart, with
p on the left and n on the right, and both ports are labelled at its top end, where the
coil connects. Going outwards from the bus, a unit holds its two MIMs stacked in one
column, the switch, the legs of its two bias resistors, and its three inverters. A right
unit is the mirror image of a left one, and it is also turned upside down. Every row then
has its upper met4 strap on p and its lower one on n on both sides, so that the two
sides' straps can overlap under the bus without a short.

Each MIM's top plate faces the bus and reaches it by a met4 strap and via4. One strap of
each unit goes to the near strip. The other dips to met3 where it passes under the near
strip and comes back up at the far one, which keeps p to n small (see below). The bottom
plates run on met3 over the switch, where every source and drain finger is stacked
straight up to met3. The source straps sit at the lower end of the fingers and the drain
straps at the upper end, and each finger's met1 covers only the 60 % next to its own strap. Each 100 um res_high_po is drawn as four 25 um legs in series,
folded, so that a, b and h all meet the legs next to the switch and a unit's eight legs
fill its row. LVS merges the legs, so the schematic keeps its single L = 100 resistor,
and the extracted netlist has the four legs. The rail divider is drawn the same way from
30 um legs (two for L = 60, one for L = 30).

There is one ground and one well. The switch's guard ring and a ptap strip beside the
driver nfets tap the substrate, and both go to vss. The pfets of both sides sit in one
nwell (a strip on each side joined by a band below the rows) with an ntap strip on vdd.
Below the rows, bands on met1, met2 and met3 join vss, vdd and rail of the two sides. The
rail divider lies under the left legs, and the 20 x 20 um rail bypass MIM under the right
ones. Each MIM column ends in a dummy MIM at both ends, so that every unit MIM has a
neighbour above and below. The dummies have their plates shorted and tied to vss, and LVS
drops them.

| port | layer | place |
|---|---|---|
| p, n | met5 | top end of the bus strips |
| d0, d2, ..., d14 | met2 | left edge, one per row |
| d1, d3, ..., d15 | met2 | right edge, one per row |
| vdd | met2 | band below the rows |
| vss | met1 | band below the rows |

## Results

The last `signoff run signoff/bank.toml --only drc,lvs,pex` on the final script passed
drc, lvs and pex. Its extracted netlist gives these figures.

| figure | value |
|---|---|
| bank.area_um2 | 18,417 |
| bank.wiring_fF (all nets) | 991.5 |
| p to n | 19.0 fF |
| p to vss, n to vss | 18.5 fF each |
| a or b node of a unit, total | 11.3 to 12.0 fF |
| a to b across one switch | 4.02 fF, the same in all sixteen units |

Most of the total is vdd to vss (187 fF) and rail to vss (65 fF), which only decouple the
supplies. The same run on the earlier version with two 50 um legs for each resistor gave
25,633 um2. With `signoff run signoff/bank.toml --only faults`, the layout fault
(tests/faults/bank_small_mim.patch, one unit's MIM drawn at 4.2 um) is caught by lvs.

## Fights met

Magic's DRC found 1,738 errors in the first build. Most (1,408) were via.5a, which wants
met1 to reach 0.06 um past a via1 in one direction. Our vias sat on 0.23 um source and
drain strips and gate bars, narrower than the 0.26 um via. We now give every via1 a landing
pad of its own or run it along a strip that continues past it. Another 288 were met1.6
(minimum area), which came from the unused lower gate contacts of the inverter fets. These
are now drawn with botc 0, so that each has one gate contact only. The last 88 ("can't
overlap those layers") came from the resistor legs, which had been placed upright across
the rows instead of turned by 90 degrees.

The first LVS match reported p and n shorted. The right units were then mirrored in x
only, so that in every row the left unit's far strap (to n) and the right unit's far strap
(to p) ran through the same place under the bus. Turning the right units upside down puts
both straps of one band on one net.

The first extraction (signoff's pex) gave 48.9 fF from p to n, most of it where the 3 um far
straps crossed under the other strip. Narrowing the crossing to 1.2 um gave 32.8 fF
(`signoff extract`), and 0.6 um gave 29.4 fF in a scratch Magic extraction, so the coupling
is mostly fringe. Dropping the crossing to met3 gave 22.0 fF (`signoff extract`), at the
cost of p to vss rising from 13.3 to 18.7 fF. Differentially that is 31 fF against 35.7 fF
for a 0.5 um met4 crossing (scratch extractions of both). The met3 dip first came within
1.34 um of a unit's MIM, which capm.11 forbids for unrelated met3, so the bus edge was
moved out from 6.5 to 7.3 um.

The coupling from a to b across a switch was 7.16 fF at first. On the bare switch with the
generator's own metal, a scratch extraction gave 0.615 fF for each of the eight finger
gaps (4.9 fF), from the full height met1 on every source and drain. Narrower via landings on the fingers gave 6.93 fF, and stacking
each finger straight to met3 instead of joining them with met2 bars gave 6.27 fF. This
coupling adds to a unit's off capacitance, and the schematic has no term for it. The next
section covers how it was cut further.

## Parasitics

The first extraction that passed lvs made the oscillator lose range. On the bank bench at
tt, code 0 read 199.1 fF and the mean step 13.9 fF, because an off unit is its two MIMs in
series with whatever the layout puts from a to b and from a and b to ground. Two changes
were made, both in layout/bank.tcl.

The switch keeps W = 32, L = 0.15 and nf = 8, but the generator now draws met1 and its
contacts only over the 60 % of each finger next to the finger's own strap (viasrc -60 on
the sources, which end at the lower strap b, and viadrn +60 on the drains, which end at the
upper strap a). Source and drain met1 then run side by side over only 1.1 um of the 3.8 um
finger. The rest of each finger carries its current on li1. We kept 60 % because the
coupling falls slowly below it while the li1 path grows. A scratch sweep with `signoff
extract` on a copy of the script gave these figures for a to b across one switch.

| met1 coverage | a to b |
|---|---|
| 100 % (before) | 6.27 fF |
| 60 % (now) | 4.02 fF |
| 50 % | 3.49 fF |
| 40 % | 3.25 fF |

At 50 % the bank bench (tt) gave 179.9 fF at code 0 against 183.1 fF at 60 %. The cost is
on resistance. An ngspice operating point of the bare device (tt, gate at 1.8 V, source
at 0 V) gave 24.0 ohm. A hand estimate of the li1 run, at 12.8 ohm per square, 0.17 um
wide, with the current picked up evenly along the finger, adds about 2 ohm at 60 % and 4 ohm
at 50 %. This is an estimate, since the extraction is capacitance only.

The bus strips were narrowed from 4.5 to 3 um with their outer edges kept in place, so the
gap between them grew from 3 to 6 um. The via4 landings moved inwards with the strips, and
the far strap's dip to met3 now starts under its own strip and crosses the gap and the other
strip at 0.5 um wide. A strip carries a few mA at most, and 3 um of met5 is far more than
that needs. Running the far strap on met4 across the gap and dipping only under the other
strip was also tried in a scratch extraction. It gave p to n 22.2 fF and p to vss 17.3 fF,
which is more across the tank (30.8 against 28.3 fF, p to n plus half of p to vss), so the
dip stays on met3. No vss metal runs under the strips, so p to vss goes to the substrate.
Narrowing the strips by a third moved it only from 18.8 to 18.5 fF, so the strips themselves
hold little of it. Narrowing the met4 straps to 1.5 um was also tried. It left MIM top plates
off the bus in lvs and gave 16 drc errors, so it was dropped. Turning off the full metal of
the switch's guard ring changed nothing (0.3 fF on the whole cell).

The figures below are from `signoff extract signoff/bank.toml bank` on the script before
and after, and from `signoff sim signoff/bank.toml bank --corner CORNER` on each. The
before figures at slow and fast are from a scratch build of the previous script.

| figure | before | now |
|---|---|---|
| a to b, each unit | 6.27 fF | 4.02 fF |
| a to vss, b to vss | 2.4 to 3.9 fF | 2.5 to 3.7 fF |
| a to g, b to g | 1.44 to 1.57 fF | 1.37 to 1.47 fF |
| a or b node, total | 13.5 to 14.5 fF | 11.3 to 12.0 fF |
| p to n | 22.0 fF | 19.0 fF |
| p to vss, n to vss | 18.8 fF each | 18.5 fF each |
| bank.wiring_fF | 1,035.0 | 991.5 |
| code 0, tt / slow / fast | 199.1 / 213.3 / 184.9 fF | 183.1 / 196.3 / 170.0 fF |
| mean step, tt / slow / fast | 13.93 / 16.70 / 11.48 fF | 14.73 / 17.57 / 12.21 fF |
| step_dnl_pct, tt | 1.92 % | 1.72 % |

The cell's outline, the units and the MIMs are unchanged, so the area stays at 18,417 um2.
After these changes `signoff run signoff/bank.toml --only drc,lvs,pex` passes, and the
layout fault is still caught by lvs in `signoff run signoff/bank.toml --only faults`.
