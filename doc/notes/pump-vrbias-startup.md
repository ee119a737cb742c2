# vrbias start-up held the core in a false state

## Symptom

In the supply-ramp start-up of the vrbias testbench at the fast corner (ff, 1.89 V, -40 °C), ib_vco settled at 7.9 uA instead of about 48 uA and stayed there for 10 us. The operating point at the same corner was correct, so only the transient showed it. Once that was mended, the same test at ss, 1.71 V, -40 °C (a crossing outside the three corners) left every output below 0.5 uA.

## Cause

The start-up node st is pulled up by a weak long pfet (MS1) and pulled down by MS2, whose gate is the core's nb. In the first cut MS3 connected pb to nb while st was high. At the cold fast corner MS2 (W 1u, L 1u) was too weak to beat MS1, so st stayed high and MS3 held pb and nb together near 0.65 V, a stable state with little current. At ss and -40 °C the pfet threshold is about 1.2 V, and with pb tied to nb (0.58 V) the core pfets saw only 1.13 V: the start-up current flowed through MS3 into MN1 and the core never turned on.

## Fix

MS2 is now W 4u, L 0.5u so that it pulls st low with margin once the core runs, and MS3 pulls pb to vss instead of into nb, so the pfets get the whole supply during start-up whatever their threshold. A longer MS1 (L 20u) was tried first, but the slow model bin at W 0.42u, L 20u stops ngspice with a negative Pclm, so MS1 stays at L 10u. The start-up check in the vrbias testbench (a 1 us supply ramp, currents read at 6 us against the settled operating point) now gives the full currents at tt, slow, fast and at ss, 1.71 V, -40 °C.
