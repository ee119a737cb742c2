# Static phase error of the loop

## How the loop settles

The loop settles where the pump's net charge per comparison is zero. With the detector and
pump as they are, that happens with the feedback edge about 9 ps ahead of the reference at
the detector's inputs at tt (the whole transistor loop reads -9 to -15 ps). The transfer
from phase error to charge is a straight line through that point, with no low-gain zone.
The offset comes from the feedback edge being slower than the reference edge when it
reaches the detector, not from the pump.

Errors below are feedback edge less reference edge, both taken where they cross half
supply at the detector's inputs. A positive error (feedback late) gives a longer UP pulse,
which drives the pump's sink and lowers vctrl.

## Testbench

The transfer was measured with scratch decks of refbuf, pfd, cp and vrbias wired as in the
top level, with the top level's wire estimates on ref, fb, up, upb, dn, dnb, vctrl and
ib_cp. The reference enters through a kit inv_2, as in the loop bench, and refbuf releases
the divider and the detector as it does in the loop. The feedback comes from tspc16, clocked
at 2.4 GHz by a kit clkinv_4 from a pulse source, with tspc8 on fb as in the top level. The
error of each comparison is set by moving the reference edge. The pump runs at code 3 with
its output held at 0.909 V by a voltage source, which is the loop's lock point at tt
(band 8), so every comparison starts from the same state. Where the filter is named
instead, lpf (hold low) carries vctrl from 0.909 V and each comparison moves it. Two other
feedback drives were used to vary the edge: kit inverters, and a kit inv_1 into an
inverter sized as tspc16's output stage, both moving the feedback edge instead of the
reference.

The net charge is the pump's output current integrated over one reference period from
1.5 ns ahead of the earlier edge. The UP (sink) and DN (source) charges are the currents of
the two output switches, read through zero-volt sources placed in their drains in a copy of
the pump's netlist. Pulse widths are taken at half supply on up (the sink switch's gate)
and on dnb (the source switch's gate).

## Transfer at tt

Pump code 3, output 0.909 V, tt, feedback from tspc16:

| error (ps) | net (fC) | DN, source (fC) | UP, sink (fC) | dnb low (ps) | up high (ps) | reset (ps) |
|---|---|---|---|---|---|---|
| -40.01 | 5.023 | 58.90 | 53.86 | 388.4 | 354.0 | 204.2 |
| -35.00 | 4.168 | 58.16 | 53.99 | 383.9 | 354.6 | 204.9 |
| -29.99 | 3.359 | 57.44 | 54.09 | 379.3 | 355.2 | 205.6 |
| -25.00 | 2.570 | 56.77 | 54.20 | 374.9 | 356.0 | 206.3 |
| -20.01 | 1.772 | 56.18 | 54.41 | 371.1 | 357.4 | 207.7 |
| -18.01 | 1.458 | 55.93 | 54.47 | 369.5 | 357.9 | 208.1 |
| -15.99 | 1.133 | 55.72 | 54.59 | 368.1 | 358.6 | 208.8 |
| -13.97 | 0.809 | 55.51 | 54.70 | 366.8 | 359.4 | 209.6 |
| -11.95 | 0.475 | 55.28 | 54.81 | 365.3 | 360.1 | 210.3 |
| -9.94 | 0.145 | 55.08 | 54.94 | 364.0 | 360.9 | 211.1 |
| -7.94 | -0.182 | 54.92 | 55.10 | 363.0 | 362.0 | 211.4 |
| -5.95 | -0.514 | 54.77 | 55.29 | 362.0 | 363.2 | 210.6 |
| -3.95 | -0.842 | 54.62 | 55.47 | 361.1 | 364.4 | 209.7 |
| -1.93 | -1.179 | 54.49 | 55.67 | 360.2 | 365.7 | 208.9 |
| 0.05 | -1.508 | 54.37 | 55.88 | 359.5 | 367.1 | 208.2 |
| 2.03 | -1.841 | 54.28 | 56.12 | 358.8 | 368.7 | 207.6 |
| 4.05 | -2.170 | 54.20 | 56.37 | 358.3 | 370.4 | 207.2 |
| 6.03 | -2.500 | 54.14 | 56.64 | 357.9 | 372.1 | 206.8 |
| 8.04 | -2.833 | 54.08 | 56.92 | 357.5 | 373.9 | 206.5 |
| 10.05 | -3.165 | 54.03 | 57.20 | 357.1 | 375.8 | 206.2 |
| 12.06 | -3.495 | 53.98 | 57.48 | 356.8 | 377.6 | 205.9 |
| 15.09 | -3.988 | 53.92 | 57.91 | 356.4 | 380.4 | 205.5 |
| 20.11 | -4.831 | 53.83 | 58.66 | 355.8 | 385.4 | 204.9 |
| 25.12 | -5.648 | 53.78 | 59.43 | 355.3 | 390.4 | 204.5 |
| 30.13 | -6.463 | 53.74 | 60.21 | 355.0 | 395.5 | 204.2 |
| 35.14 | -7.270 | 53.72 | 61.00 | 354.8 | 400.7 | 204.0 |
| 40.15 | -8.065 | 53.71 | 61.78 | 354.6 | 405.8 | 203.8 |

"Reset" is the later flip-flop output to the reset line falling. A straight line fitted
over the table has a slope of 163.7 aC/ps (1.07 times the pump's 152.6 uA) and no point
lies more than 0.053 fC (0.3 ps) from it. The charge is zero at -9.06 ps. The UP charge
follows the up pulse at 153 uA and the DN charge follows the dnb pulse at 157 uA over the
whole table.

The whole loop at tt agrees. Its probe gave a static error of -9.41 ps and its up pulses
are within 2 ps of this deck's at the same errors. Converted to charge with the 1.997 pF
that vctrl presents in the loop, its readings at -9.92, +1.49 and +10.72 ps lie within
0.31 fC of the table, and all but the first lie within 0.72 fC, the largest at +84 ps,
where the table's line is extended.

## Where the offset comes from

The feedback edge is slower than the reference edge at the detector. tspc16's output
inverter (pfet 3 um, nfet 1.5 um) drives the detector, tspc8 and 20 fF of wire, while ref
comes from refbuf's clkinv_4. The kit flip-flop's clock-to-Q delay, taken from the half
supply crossing of its clock, grows by about 0.2 ps for every ps of input edge. The dn
flip-flop therefore fires later than the up flip-flop for edges that cross half supply
together, and the loop has to place the feedback edge early to balance the pulses.

| feedback driver | corner | ref 10-90 % (ps) | fb 10-90 % (ps) | fb to qd less ref to qu, at zero error (ps) | zero of the net charge (ps) |
|---|---|---|---|---|---|
| three kit inverters, clkinv_4 last | tt | 86.7 | 73.2 | -1.3 | +0.80 |
| inv_1 into an inverter sized as tspc16's output | tt | 86.7 | 106.5 | 6.2 | -6.83 |
| tspc16 | tt | 86.6 | 124.3 | 8.3 | -9.06 |
| buf_2 from a 230 ps edge, as the settling run drives fb | tt | 86.6 | 193.2 | 20.1 | -21.52 |
| tspc16 | slow | 111.0 | 147.7 | 10.5 | -11.43 |
| buf_2 from a 230 ps edge | slow | 111.0 | 231.1 | 28.9 | -30.66 |
| tspc16 | fast | 76.3 | 107.4 | 5.6 | -6.72 |

Slow is code 4 at 0.684 V and fast is code 4 at 0.826 V, the loop bench's lock points at
those corners. The whole loop's fb edge measures 124.3 ps at tt, the same as this deck's.

At the zero of the tspc16 row, the dnb pulse is 2.2 ps wider than the up pulse. That part
is the pump's own. Over a whole cycle its sink side carries 152.8 uA and its source side
152.1 uA at 0.909 V (0.5 %), and the rest is the switching charge of the tail nodes, which
change over between the dump node and the output while the dump node sits 4 to 7 mV below
the output. With the three-inverter feedback edge, whose flip-flop delay is close to the
reference's, the zero is at +0.80 ps, so the detector and pump on their own are balanced
within 1 ps. The pfd bench drives ref and fb through equal kit inverters, which is why its
zero-error charge (0.22 fC at tt) does not show the offset.

The settling run's behavioural divider drives fb through a buf_2 from a slow tanh edge,
193 ps at tt. That is why the settling runs settle 19, 41 and 16 ps early while the
transistor divider gives 9.1, 11.4 and 6.7 ps in this deck. The ten-cycle run at slow was
placed 30 ps late of the settling run's -40.65 ps, at -10.66 ps, which is within 1 ps of
the zero that the transistor divider gives at slow (-11.43 ps here). It therefore started
almost in lock, which fits the lock_sign of -1 it gave.

## The low-gain zone in the loop's probe

The probe's apparent low-gain zone between -20 and -10 ps is one low reading. The -20 ps
comparison was the probe's first, and its 0.312 mV is 0.623 fC, against 1.777 fC in the
table. The -10 ps reading (0.068 fC against 0.142 fC) is on the line. The first reading is
low because vctrl was still moving. Its five-period average fell from the 0.9087 V preset
to 0.899 V as the oscillator started and was still 5 mV low (0.9037 V) when the first
comparison came.

The pump's source current follows a fall of its output for tens of nanoseconds. The trim
amplifier holds the replica node at the output, and the replica node's 2.9 pF can only
follow the output as fast as the replica's current imbalance allows. The main source
units share the replica's gate line, so they carry the same imbalance until the replica
catches up. The deck above, with the held output stepped down 5 mV after the third of nine
comparisons at -20 ps, shows it:

| comparison | output (V) | net (fC) | DN, source (fC) | pbias (mV) | replica less output (mV) | dump less output (mV) |
|---|---|---|---|---|---|---|
| 2 | 0.909 | 2.130 | 56.43 | 519.91 | -7.04 | -5.20 |
| 4 | 0.904 | 1.741 | 56.08 | 520.44 | -2.08 | -2.44 |
| 5 | 0.904 | 1.017 | 55.54 | 521.62 | -2.59 | -10.06 |
| 6 | 0.904 | 0.841 | 55.43 | 521.88 | -3.40 | -13.42 |
| 7 | 0.904 | 0.942 | 55.52 | 521.70 | -4.23 | -13.82 |
| 8 | 0.904 | 1.150 | 55.69 | 521.38 | -4.95 | -12.82 |
| 9 | 0.904 | 1.374 | 55.87 | 521.03 | -5.53 | -11.36 |

The bias figures are averages over the nanosecond before each comparison. Comparison 3
straddles the step and is left out. Three comparisons after a 5 mV fall, the net charge
is 1.29 fC (8 ps of error) short, and 0.76 fC is still missing 37 ns after the step. Most
of it is on the DN side, while the UP charge grows by 0.3 fC at most. With the filter in place of the held output and the probe's own
order of errors, the -40 ps comparison, which follows the +40 ps one and its 4.9 mV fall,
read 4.207 fC against 5.31 to 5.39 fC with the output held.

At lock vctrl does not step, so this memory does not move the static error. It does bias
any reading of single comparisons taken while vctrl moves by millivolts.

## Causes looked at and ruled out

| suspect | what the tt deck shows |
|---|---|
| a minimum pulse that one half does not follow | both gate pulses are 354 ps or longer at every error, and each half's charge follows its own gate pulse in a straight line |
| switch turn-on, trim amplifier or dump buffer recovering within a comparison | no departure from the line over -40 to +40 ps with the output held; a comparison repeated at the same error agrees within 0.01 fC, and within 0.075 fC right after a jump from 0 to -40 ps |
| charge sharing at the tail nodes | part of the pump's own 2.2 ps, which is constant with error |
| UP/DN current mismatch at 0.909 V | 0.5 %, also part of the 2.2 ps |
| the detector's reset path | the reset comes 203.8 to 211.4 ps after the later flip-flop, longest where the two flip-flops fire together (near -8 ps), because the NAND is slowest when both inputs rise at once; it widens both pulses alike, and the line holds within 0.053 fC |

## Fix

The first proposal was to buffer fb in the top level with the cells that refbuf uses for ref, a clkinv_2 and then a
clkinv_4, and leave tspc8 on tspc16's own output. Both flip-flops then see a sharp edge,
and the slow tspc16 edge only adds a fixed delay inside the divider, which the loop does
not see. tspc16, the detector and the pump are unchanged.

| deck | corner | fb 10-90 % (ps) | zero of the net charge (ps) | slope (aC/ps) | worst departure from the line (fC) |
|---|---|---|---|---|---|
| without the buffer | tt | 124.3 | -9.06 | 163.7 | 0.053 |
| clkinv_2, clkinv_4 | tt | 69.2 | +1.92 | 164.7 | 0.030 |
| clkinv_2, clkinv_4 | slow | 87.0 | +3.74 | 134.7 | 0.126 |
| clkinv_2, clkinv_4 | fast | 61.3 | +0.23 | 230.7 | 0.129 |

Note that the offset costs nothing at lock. The pump's pulses are balanced there, so it
adds no charge and no spur, and the output's phase against the reference moves only by a
constant. The buffer moves the slope-dependent part of the flip-flop's delay into the
divider's latency, where the loop does not see it. What it buys is that the detector
compares equal edges, so the static error at its inputs stays within a few ps at every
corner, and a bench that drives fb with some other edge agrees with the transistor
divider.

The buffered edge is a little faster than the reference's (86.7 ps at tt, 111.0 ps at
slow, 76.3 ps at fast), which leaves the zero slightly positive. A second clkinv_2 on the
middle node, as refbuf has on ref_b, gave 74.8 ps and about +1.8 ps at tt (the line
extended from +5.3 ps), so it is not worth the extra cell. The buffer adds about 76 ps of
divider latency at tt, which the loop bench measures at each corner. It moves the first
feedback edge after the divider's release by as much, so the release bench (which
includes tspc16 and fb as the top level wires them) must carry the buffer too and be
rerun, and with it the relock inputs. The pfd and cp
benches drive the detector's inputs from kit inverters already, so their rows do not move,
and no cell changes.

What was built goes one step further: ref is rebuilt by the same clkinv_2 and clkinv_4 as
fb, beside the detector, so that both inputs carry the same edge from the same cells and
the release window moves only by the difference of the two chains (8 to 15 ps). The
inverters are in netlist/odilc_top.spice, the settling deck and the release bench, each
input with 20 fF of wire before its inverters and 3 fF after. The loop bench then read
(run 8 of the README):

| corner | whole deck's probe (ps) | settling run's probe (ps) | before, whole / settling (ps) |
|---|---|---|---|
| tt | -0.26 | -4.98 | -9.41 / -18.6 |
| slow | -14.5 | -1.50 | -25.2 / -40.8 |
| fast | +1.64 | -1.78 | -2.14 / -15.9 |

The whole deck's probe at slow still reads -14.5 ps. The probe takes its zero between its
first comparison (-20 ps) and the -10 ps one, and the first comparison is the one that
came while vctrl was still settling at tt, so the figure may carry the bias described
above. That was not measured at slow.

The release bench gave -107.7 to +256.9 ps at slow (before, -122 to +242 ps), still
inside the 380 ps that relock allows.

Input buffers inside the detector were tried first, a clkbuf_1 on each input ahead of the
flip-flops. The zero moved only from -6.83 to -5.05 ps with the tspc16-sized edge and from
-21.52 to about -14.5 ps with the settling run's edge (the line extended from -7.2 ps),
because the buffer's first stage is about as sensitive to the slow edge as the flip-flop's
clock input and the error is still taken ahead of it.

The loop bench needs two changes of its own. The settling deck should drive fb the way the
top level does (with the buffer above, the same two cells after its behavioural divider),
or its static error stays 12 ps (tt) to 19 ps (slow) more negative than the transistor
loop's. The probe should start only once vctrl's start-up transient has passed and should
space its comparisons so that each starts from a settled replica, or read the static error
from the settled mean of the run instead.

## Placing the phase step

Each transistor run measures its static error before its long run. A pump-on probe run
from the lock voltage places the reference so that nine comparisons carry -40 to +80 ps,
dense about zero. At each comparison the bench takes the step of vctrl's average over five
tank periods, read 2 ns after the later edge so the pump's transient is over, and adds back
the charge that left through R1 in between (the mean of vctrl less the zero node, over R1
times C2 as vctrl sees it). The static error is interpolated between the two comparisons,
in order of error, whose steps differ in sign. The long run then starts 30 ps late of it,
and the bench fails unless the first error less the mean of the last ten cycles is 30 ps
within 3 ps.

The loop is still settling if the mean error moves between the last two ten-cycle
windows. The bench extends that change with the slowest closed-loop time constant of the
model fitted at the corner and prints the distance still to go as settle_drift_ps.

The first version of the probe placed six comparisons at +-24 and +-12 ps and fitted a
straight line. At tt (a short plumbing run of the bench with the first detector, 200 ns
long run) it gave 40.4 ps, with steps of +5.3 mV at -23 ps, +2.2 mV at +17 ps and +0.9 mV
at both +26 and +34 ps. The steps flattened towards lock, so the line's zero was far from
the loop's own, and the long run, placed at 71.0 ps, was pulling in towards about 54 ps
when it ended. Hence the wider probe and the interpolation between neighbours. As shown
above, single readings of this probe are biased while vctrl is still moving, so its zero
is good to a few ps, not to the 0.3 ps of the block transfer.

## Runs

All decks are scratch ngspice decks with the SKY130 models at the named corner, run one
reference period a comparison with a 5 ps largest step. The corners are those of the
locked limits (tt: 1.8 V, 27 C; slow: ss, 1.71 V, 125 C, res and cap high; fast: ff,
1.89 V, -40 C, res and cap low). CPU is ngspice's own analysis time. Short calibration
runs of three comparisons (40 to 60 s each) found each feedback drive's delay first.

| figure | feedback, output | corner | CPU (s) |
|---|---|---|---|
| transfer table and tspc16 row | tspc16, held | tt | 455 (28 comparisons) |
| tspc16 row, first sweep (same zero, -9.05 ps) | tspc16, held | tt | 260 |
| three-inverter row | kit inverters, held | tt | 199 |
| tspc16-sized inverter row | inv_1 and inverter, held | tt | 556 (65 comparisons) |
| settling-run edge rows | buf_2, held | tt, slow | 151, 146 |
| tspc16 rows at slow and fast | tspc16, held | slow, fast | 195, 299 |
| replica memory table | inv_1 and inverter, held with a 5 mV step | tt | 135 |
| probe order with the filter | inv_1 and inverter, lpf | tt | 129 |
| fix rows | tspc16 with the buffer, held | tt, slow, fast | 318, 218, 231 |
| fix with the extra clkinv_2 | tspc16 with the buffer, held | tt | 200 |
| clkbuf_1 inside the detector | inv_1 and inverter, buf_2, held | tt | 136, 133 |
