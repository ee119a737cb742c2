# Detector and pump gain after a move of vctrl

## Symptom

The whole transistor deck at tt (run 12 of the README) settles several times more slowly
after its phase step than the model, with no undershoot. Its probe reads a response about
three times weaker when the feedback edge leads: vctrl moved -2.31 mV at +20.3 ps and
-1.14 mV at +12.2 ps, but only +0.68 mV at -20.0 ps and +0.49 mV at -9.0 ps. A settling
run with the pump's trim held still showed the same kind of weak zone from -9 to -3.5 ps
(design note on the probe's history).

## Testbench

The detector and the pump ran as a transfer deck, wired as the top level wires them:
the reference and feedback are rebuilt by the same clkinv_2 and clkinv_4 beside the
detector, with 20 fF of wire before and 3 fF after each pair, and the top level's wire
estimates on up, upb, dn, dnb, vctrl and ib_cp. The pump runs at code 3 from vrbias. The
reference enters through a kit clkinv_1 and clkinv_4 (refbuf's output cell), and the
feedback through a kit inv_1 into an inverter sized as tspc16's output stage (pfet 3 um,
nfet 1.5 um). Each reference period carries one comparison, and its error is moved by
moving the feedback edge. The error is taken at the detector's own ref and fb pins, at half
supply (feedback less reference, so a negative error is a leading feedback edge, a longer
DN pulse and charge from the pump's source).

The output is either held at the lock voltage of run 12 (0.796 V at tt) or left free on
lpf (hold low) with 0.2 pF for the varactor and 30 fF of wire, starting from the lock
voltage. The operating point is solved with vctrl at the lock voltage, so the bias and the
trim loop start settled. The charge of a comparison is the pump's output current
integrated over one reference period from 1.5 ns ahead of the reference edge. A copy of the
pump's netlist carries zero-volt sources in the drains of the four steering switches,
which split it into the source charge into the output, the sink charge out of it, and the
charges of the dump side. Pulse widths are read at half supply on the detector's outputs:
up high (it gates the pump's sink) and dnb low (it gates the source).

## Transfer with vctrl held

With the output held, the transfer is a straight line through -0.83 ps, with no dead zone
and no change of gain at zero. The pulse widths follow the error on both sides, and each
side's charge follows its own pulse.

| error (ps) | net (fC) | source (fC) | sink (fC) | dnb low (ps) | up high (ps) | reset (ps) |
|---|---|---|---|---|---|---|
| -30.01 | +4.684 | 58.58 | 53.89 | 386.0 | 354.6 | 204.5 |
| -19.96 | +3.086 | 57.21 | 54.12 | 377.2 | 356.1 | 206.1 |
| -9.90 | +1.495 | 55.95 | 54.45 | 369.1 | 358.4 | 208.3 |
| -5.90 | +0.852 | 55.51 | 54.65 | 366.3 | 359.8 | 209.7 |
| -1.90 | +0.205 | 55.10 | 54.90 | 363.7 | 361.5 | 211.2 |
| +0.10 | -0.129 | 54.94 | 55.07 | 362.7 | 362.6 | 211.2 |
| +4.00 | -0.782 | 54.66 | 55.44 | 360.8 | 365.0 | 209.5 |
| +10.00 | -1.773 | 54.32 | 56.09 | 358.6 | 369.4 | 207.4 |
| +20.00 | -3.427 | 54.02 | 57.45 | 356.6 | 378.4 | 205.8 |
| +30.10 | -5.064 | 53.85 | 58.91 | 355.5 | 388.1 | 204.7 |

"Reset" is the later flip-flop output to the reset line falling. It is longest at zero
error and shortens by about 0.25 ps per ps on both sides. Over -20 to 0 ps the slope is
160.0 aC/ps, over 0 to +20 ps it is 165.4 aC/ps (a ratio of 0.97), every 4 ps slope lies
between 158 and 168 aC/ps, and no point over -20 to +20 ps lies more than 0.040 fC from a
straight line. The detector's flip-flops, its reset path and the pump's switches therefore
do not lose gain on either side.

## Transfer with vctrl free

With the filter in place and the errors placed in rising order from -30 to +30 ps, the
same detector and pump gave a bent transfer. The first comparisons carry +4.9 fC and
vctrl rises by 8 mV, and over -20 to +20 ps the charge lies up to 0.85 fC off a straight
line. The trim loop's pbias swings by 3.4 mV with vctrl, and the source charge follows
pbias. Two scratch copies of the pump separate the causes: one with 100 nF
from pbias to the supply, so the trim cannot move, and one that also forces the dump node
to the output.

| pump | slope -20 to 0 ps (aC/ps) | slope 0 to +20 ps (aC/ps) | 4 ps slopes (aC/ps) | pbias swing (mV) | -13.6 ps at the start, at the end (fC) |
|---|---|---|---|---|---|
| as drawn | 194.6 | 172.8 | 122 to 381 | 3.4 | 2.193, 1.357 |
| trim held | 155.3 | 160.1 | 152 to 163 | 0 | 2.111, 2.083 |
| trim held, dump forced | 156.3 | 161.2 | 154 to 164 | 0 | 2.360, 2.272 |

Holding the trim removes the bend. Forcing the dump node as well changes little, so the
dump buffer is not the cause.

## Cause

The trim loop holds the replica node at the output, and the replica node's 2.9 pF sat from
rep to ground. When vctrl moves, rep can only follow if the replica's source and sink
currents differ, so the trim amplifier moves pbias to make that difference. The pump's
source units share pbias with the replica, so they carry the same relative error until rep
has caught up. After vctrl falls the source is weak, and after it rises the source is
strong. The trim loop's response rings: at tt pbias swings back after about 10 reference
cycles and settles after about 30.

A step test shows it. Three comparisons at +80 ps move vctrl down by 14 mV, and the
comparisons that follow are placed at -0.8 ps, about where the net charge is zero.

| comparison after the fall | 1 | 2 | 3 | 4 | 5 | 6 | 8 | 10 | 12 | 15 | 20 | 25 | 30 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| as drawn, net (fC) | -3.03 | -3.30 | -2.59 | -1.63 | -0.69 | +0.11 | +1.20 | +1.65 | +1.62 | +1.11 | +0.16 | -0.16 | -0.04 |
| as drawn, pbias (mV) | 525.2 | 525.4 | 524.2 | 522.7 | 521.3 | 520.1 | 518.5 | 517.9 | 518.0 | 518.8 | 520.2 | 520.7 | 520.5 |
| rep to out, net (fC) | +0.20 | -0.11 | -0.13 | -0.07 | -0.02 | +0.02 | +0.07 | +0.08 | +0.08 | +0.09 | +0.09 | +0.10 | +0.10 |

pbias is read at the start of each comparison.

At the slope of the transfer, -3.3 fC is the charge of a 20 ps error. This is what the
whole deck's probe read. It starts soon after the oscillator's start-up and the pump's
wake, while vctrl is still falling (design note on the loop's static phase error), so the
comparisons with the feedback edge leading come out weak and those with it lagging come
out strong. The same deck reproduces that pattern when its probe, in the loop bench's
order, follows the three +80 ps comparisons. The table gives the pump's integrated output.
The loop bench's own reading of each step, taken from the same waveforms with R1 at
12.09 kohm and 1.76 pF on vctrl, agrees with it within 0.13 fC.

| probe error (ps) | -20 | +20 | -10 | +10 | 0 | +40 | -40 |
|---|---|---|---|---|---|---|---|
| as drawn, after the fall (fC) | -0.17 | -6.38 | -1.07 | -3.30 | -0.89 | -6.46 | +6.05 |
| rep to out, after the fall (fC) | +3.14 | -3.44 | +1.37 | -1.78 | -0.11 | -6.36 | +6.04 |
| as drawn, from a settled start (fC) | +3.40 | -2.57 | +2.02 | -1.30 | +0.08 | -6.39 | +5.37 |
| trim held, from a settled start (fC) | +3.08 | -3.16 | +1.64 | -1.56 | +0.05 | -6.25 | +6.13 |

After a loop's phase step, vctrl moves by several mV and the trim's extra charge then
pushes the error the way vctrl moved, ringing out over about 30 cycles at tt and more
slowly at slow. That is a slow tail that the model does not hold. At slow the same test
ran with its comparisons at -39.7 ps, so that vctrl rose by about 1.3 mV a cycle after
its fall. The charge grew from 5.03 to 7.87 fC over 12 cycles and was back to 4.64 fC
after 30. At fast, after a fall of 19 mV, the comparisons at -5.9 ps read -4.45 fC and
later +3.96 fC, where +1.06 fC is the settled value.

The settling run with the trim held still showed a weak zone (design note on the probe's
history). That run read its steps of vctrl across each comparison. Why has not been found,
since the transfer deck with the trim held is straight.

## Attempt: the replica capacitor to out

The attempt takes the bottom plate of the replica's 2.9 pF to out instead of vss. The trim
amplifier senses rep less out, which is the voltage across that capacitor, so the loop
integrates the replica's mismatch exactly as before and its DC state is unchanged. When
vctrl moves, rep rides along through the capacitor and needs no replica current, so pbias
stays put. With the output held (the cp and pfd benches) the pump's behaviour is the same.

| transfer at tt | slope -20 to 0 ps (aC/ps) | slope 0 to +20 ps (aC/ps) | ratio | 4 ps slopes (aC/ps) | pbias swing (mV) |
|---|---|---|---|---|---|
| held output, as drawn | 160.0 | 165.4 | 0.97 | 158 to 168 | 0 |
| held output, rep to out | 160.1 | 165.4 | 0.97 | 158 to 168 | 0 |
| free, rising order, as drawn | 194.6 | 172.8 | 1.13 | 122 to 381 | 3.4 |
| free, rising order, rep to out | 155.4 | 160.8 | 0.97 | 152 to 164 | 0.1 |

After the 14 mV fall, the comparisons at -0.8 ps stay within 0.25 fC of each other, and
pbias moves by 0.1 mV at most (tables above). At slow they stay between 4.67 and 5.24 fC,
and at fast between 0.54 and 0.99 fC. What is left is a drift of 0.2 to 0.6 fC over 20 to
30 cycles, which has not been traced.

The pfd and cp benches' rows hold with the change, all twelve at all three corners.
These come from `signoff sim` of both benches in scratch configurations that include the
locked limits and hold the pump as drawn and with the change.

| row | limit | as drawn, tt / slow / fast | rep to out, tt / slow / fast |
|---|---|---|---|
| pfd_up_skew (ps) | at most 5 | 4.48 / 4.44 / 4.21 | 4.48 / 4.44 / 4.21 |
| pfd_dn_skew (ps) | at most 5 | 2.66 / 4.82 / 2.53 | 2.66 / 4.82 / 2.53 |
| pfd_pulse (ps) | 200 to 600 | 363.07 / 504.46 / 275.79 | 363.07 / 504.46 / 275.79 |
| pfd_reset_delay (ps) | at least 150 | 211.77 / 295.88 / 159.82 | 211.77 / 295.88 / 159.82 |
| pfd_net_charge (fC) | -1 to 1 | 0.222 / -0.053 / 0.028 | 0.224 / -0.053 / 0.019 |
| pfd_gain (%) | at most 60 | 16.99 / 9.62 / 37.95 | 17.63 / 9.52 / 36.70 |
| cp_current (%) | -15 to 15 | -1.42 / -1.66 / -0.90 | -1.42 / -1.66 / -0.90 |
| cp_mismatch (%) | at most 5 | 0.55 / 1.06 / 1.35 | 0.55 / 1.06 / 1.35 |
| cp_replica (mV) | at most 50 | 9.97 / 9.64 / 9.90 | 9.97 / 9.64 / 9.90 |
| cp_dump (mV) | at most 50 | 8.85 / 14.94 / 16.09 | 8.85 / 14.94 / 16.09 |
| cp_trim_headroom (mV) | at least 150 | 518.6 / 572.2 / 513.4 | 518.6 / 572.2 / 513.4 |
| cp_wake (ns) | at most 250 | 109.1 / 150.9 / 78.2 | 111.1 / 153.9 / 79.2 |

## What the change costs

The replica's noise current reaches vctrl through the capacitor above the trim loop's
bandwidth, all the time rather than only while the pump's units are on. A scratch .noise
run of the pump at tt (code 3, output held at 0.796 V) gives an output noise of
0.07 pA/rtHz at 10 kHz, 1.33 at 1 MHz, 3.28 at 3 MHz and 6.64 at 10 MHz with both sides off,
against 0.07 pA/rtHz or less as drawn. With both sides on, the two read 26.8 and
27.1 pA/rtHz at 1 MHz and 25.7 and 27.6 at 3 MHz. Scaled by the 5.4 % on-time, as the
jitter estimate scales the pump, the on-state noise is about 6 pA/rtHz at 1 to 3 MHz,
so the change adds roughly 5 % of the pump's noise power at 1 MHz and 30 % at 3 MHz, near
the loop's bandwidth. The jitter estimate now counts the pump's noise between its pulses
as well (design note on the jitter estimate).

## In the loop

The loop bench at tt, slow and fast and the model bench at all three corners ran with the
change in cells/cp.sch (`signoff sim signoff/odilc.toml loop` and `model`, each corner on
its own, on the tree of commit 4eb67f1 with the change; the figures of "as drawn" are from
run 12 of the README, whose dividers' buffers were the earlier ones):

| figure | limit | tt, as drawn | tt, rep to out | slow, as drawn | slow, rep to out | fast, as drawn | fast, rep to out |
|---|---|---|---|---|---|---|---|
| settle_drift (ps), settling run | at most 1.16 | 1.88 | 2.55 | 2.22 | 1.08 | 0.16 | 0.27 |
| settle_drift (ps), whole deck | at most 1.16 | 4.13 | 3.84 | | | | |
| model_agreement (%), settling run | at most 20 | 17.0 | 18.1 | 24.2 | 3.49 | 14.1 | 6.48 |
| model_agreement (%), whole deck | at most 20 | 83.6 | 88.4 | | | | |
| settle_step_placed (ps from 30) | at most 3 | 0.44 | 3.46 | 0.88 | 1.71 | 0.81 | 1.36 |
| step_placed (ps from 30), whole deck | at most 3 | 4.80 | 4.05 | | | | |
| lock_tt (ps) | at most 1.16 | 1.119 | 1.015 | | | | |
| probe's static error (ps) | | -0.69 | -1.42 | -12.9 | -3.05 | +1.29 | +0.08 |

At slow and fast the change did what the transfer decks promised: the settling runs now
follow the model within 3.5 and 6.5 %, and settle_drift is met at slow. At tt, though, the
settling run undershoots to -9.9 ps against the model's -5.5 ps and is still 3.46 ps short
of its final value when it ends, so settle_step_placed, met as drawn, misses. A row once met
may not miss, so the change is not taken and the pump stays as drawn. The drift of 0.2 to
0.6 fC over 20 to 30 cycles that remains with the change is the next thing to trace.

The jitter estimate with the change read 0.695, 0.943 and 0.548 ps at tt, slow and fast,
against 1.5 ps.

## Runs

Every figure above is from scratch ngspice decks of the cells as they stand in the tree,
one thread, trap integration, at most a 5 ps step, at the corners of the locked limits (tt
1.8 V 27 C; slow ss 1.71 V 125 C res and cap high, code 4 at 0.802 V; fast ff 1.89 V -40 C
res and cap low, code 4 at 0.883 V). CPU is ngspice's analysis time.

| run | corner | CPU (s) |
|---|---|---|
| transfer, held output, 61 errors (as drawn, rep to out) | tt | 260, 433 |
| transfer, free, rising order (as drawn, trim held, trim held and dump forced, rep to out) | tt | 334, 485, 480, 374 |
| transfer, free, alternating order (as drawn) | tt | 312 |
| probe order from a settled start (as drawn, trim held, rep to out) | tt | 88, 88, 90 |
| probe order after the fall (as drawn, rep to out) | tt | 98, 107 |
| step test (as drawn, rep to out) | tt, slow, fast | 282 and 280, 195 and 205, 291 and 271 |
| pump .noise, both sides off and on, as drawn and with the change | tt | under 5 each |
| cp bench in `signoff sim`, as drawn and with the change | tt, slow, fast | 26, 23, 30 and 24, 23, 40 (cpu_s) |
| pfd bench in `signoff sim`, with the change | fast | 34 (cpu_s; the other runs' logs were not kept) |
