# The pump's trim loop in the PLL's dynamics

## Symptom

After a phase step the transistor loop fell faster than the model for its first 100 ns, and
at slow it rang with a period of about 35 reference cycles that the model lacked
(model_agreement 24.0, 26.7 and 30.5 % at slow and 12.2, 18.6 and 35.0 % at fast in run 25
of the README). Design note loop-start-state fitted the extra charge of each comparison in
run 25's waves as a lagged copy of vctrl's move: about 0.5 fC/mV, lagging 5 to 10 reference
periods.

## Cause

The trim loop holds the replica node rep at out by moving pbias, the source units' gate
line, and rep carried the trim loop's dominant-pole capacitor CREP (2.9 pF) to ground. For rep
to follow a move of vctrl, the replica's source must charge CREP, so pbias moves, and every
source unit carries the same relative error for as long as its switch is on. A move dv of
vctrl therefore costs CREP dv in the replica and about (8 + code) / 2 times that, scaled by
the units' on-time, at the output: 2.9 pF x 6 x 0.16 is about 2.8 pF at code 4. That charge
adds to the pump's while vctrl moves, so to the loop it is a negative capacitance beside C2
(about 2 pF as vctrl sees it), with the trim loop's own poles.

## The cp_trim deck and the model's trim state

benches/cp_trim.sp runs two copies of the detector and pump from vrbias at the loop's code,
both comparing two copies of one clock (both pulses at zero error), with the output held by
a source that steps 3 mV up in one copy and down in the other between two comparisons. Half
the difference of their charges over half a period about each clock edge is what the step
adds to each comparison, free of the start and of second-order terms.

model/trim.py fits that response as a settled level (the pump's net charge moving with its
output voltage, which stays) plus a part that decays with two poles, h[0] = gain, h[1] =
next, h[j] = pole_sum h[j-1] - pole_product h[j-2]. The fit reads the level from the last
quarter, solves the recurrence by least squares (Prony), then refines all five figures with
poles that cannot leave the unit circle. It fails on a response that has not settled or that
it misses by more than a tenth of its excursion, with a floor of 0.01 fC/mV (half a percent of
C2). model/loop.py carries the trim as three more states in the sampled view (v(C2) at the
edge before and the recurrence's two) and, in the frequency view, as an admittance
Y = f_ref (H(z) (1 - 1/z) + level) exp(-s latency) beside the filter, so that
Z_seen = Z / (1 - Z Y); below the trim's poles Y is s times H(1), the sum of the decaying
charges, a capacitance taken off C2. tests/test_trim.py checks the fit on known answers and on
garbled responses, the sampled view against a brute-force sum over earlier steps of v(C2),
and the frequency view against a smaller C2.

## What the model then showed (run 26 of the README)

With the pump as drawn, the cp_trim deck at each band's lock voltage and pump code gave a
decaying part of 1.66, 2.74 and 1.14 fC/mV in all at tt, slow and fast (4.80 GHz band;
poles 0.65 +- 0.12j, 0.74 and 0.55 +- 0.21j a cycle). At slow that is more than the 2.08 pF
of C2 that vctrl sees. The loop bench's settling runs, judged against the model with the
trim, then agreed within 2.4 and 3.7 % on the +30 and -30 ps steps at slow (24.0 and 26.7 %
without it in run 25) and within 4.6 and 12.1 % at fast; the 1 MHz step gave 26.1 and
31.6 %. The same model put the bandwidth at 4.2 to 5.5 MHz at tt and 5.0 to 5.2 MHz at slow
against 2.1 to 3.9 MHz, and the phase margin at 38.7 to 45.9 degrees at slow against 55:
its closed-loop poles at slow include a pair at 4.07 MHz with a 212 ns time constant, the
ringing that the review saw at slow. The loop's dynamics were the trim's, not the filter's,
so the trim had to leave them.

## First fix, not kept: CREP to the dump node

With CREP's lower plate on the dump node, the dump buffer's copy of out, the cp_trim deck's
decaying part fell to 0.051, 0.066 and 0.011 fC/mV at tt, slow and fast. But the dump node takes every unit's current while the units are off, and
rep then followed its kicks: cp_wake read 232, 324 and 165 ns at tt, slow and fast (109,
151 and 78 ns as drawn) against 155 ns, and the held-detector wake 207 ns at tt against
41 ns. The cp bench's other rows held.

## Fix: a replica follower

CREP's lower plate now sits on repf, driven by a copy of the dump buffer (native pair folded
into current-source loads, 2 Iu tail) that follows out and drives nothing else. rep rides on
out through CREP, so the replica needs no current to follow vctrl, and pbias stays put; at
DC the trim loop is unchanged, since the amplifier still senses rep less out. The follower
costs one more 2 Iu tail and its two 2 Iu loads, about 0.1 mW, and stays up in standby as
the dump buffer does. Its noise reaches CREP's lower plate, which the trim loop answers
slowly, not vctrl.

| cp_trim deck, 4.80 GHz band | tt | slow | fast |
|---|---|---|---|
| as drawn: decaying part in all (fC/mV) | 1.666 | 2.713 | 1.140 |
| replica follower: decaying part in all (fC/mV) | -0.016 | -0.044 | -0.004 |
| replica follower: settled level (fC/mV) | -0.0009 | -0.0015 | 0.0002 |

The cp bench's rows at tt, slow and fast with the follower: cp_wake 112.1, 147.9 and
80.7 ns (at most 155), cp_wake_cold 124.3 ns and cp_wake_hot 147.9 ns, cp_current,
cp_mismatch, cp_replica, cp_dump and cp_trim_headroom unchanged to the printed digit. These
come from `signoff sim signoff/odilc.toml cp --corner tt,slow,fast` on the tree of commit
d55f762; the cp_trim figures from the deck run through model/blocks.pump_trim by a scratch
script, with the corner headers of run 26's model bench and its cells netlist with the cp
subcircuit replaced.

## In the loop (run 28 of the README)

CI of commit d55f762 ran every bench with the follower at every corner. The model rows came
back: bandwidth 2.93 / 3.00 / 2.93, 2.91 / 2.91 / 2.84 and 2.90 / 2.96 / 2.89 MHz at the three
bands at tt, slow and fast, phase margin 58.8, 58.3 and 57.4 degrees at worst, relock 1.62,
1.95 and 1.22 us and jitter 0.869, 0.890 and 1.037 ps. The loop bench's own cp_trim runs, at
each corner's preset and pump code, gave -0.019, -0.047 and -0.006 fC/mV in all.

| figure | tt | slow | fast |
|---|---|---|---|
| model_agreement, whole deck (%) | 1.93 (18.6 in run 23) | | |
| model_agreement, settling run, +30 ps / -30 ps / 1 MHz (%) | 17.8 / 9.9 / 34.5 | 2.1 / 2.6 / 20.8 | 6.3 / 10.9 / 29.4 |
| settle_drift (ps), settling run | 2.45 | 1.28 | 0.27 |
| settle_drift (ps), whole deck | 1.43 (1.06 in run 23) | | |
| step_placed (ps from 30), whole deck | 3.18 (1.31 in run 23) | | |
| settle_step_placed (ps from 30) | 2.82 | 1.67 | 1.58 |
| power, whole deck and logic (mW) | 29.28 (29.18 in run 23) | | |

The whole deck at tt, the circuit itself, now follows the model within 2 % over its 100
comparisons (doc/plots/lock_transient.png), so the trim loop was the extra loop gain that
design note loop-start-state fitted. Three things are left. The frequency steps' first
comparison lands 3 to 3.5 ps off phase lock, since the tank runs 1 MHz off from the start,
while the model was started at phase lock; the runs then track the model's shape. The
settling runs at tt undershoot to -8.6 ps against the model's -4.6 ps after the +30 ps step;
their first comparisons land 1.5 ps past the placed 30 ps in both directions, but the
undershoot is not explained by that. And with the loop now as slow as the model says (its
slowest closed-loop time constant 242 to 248 ns at tt), the runs end with about 1.7 ps of
tail still to go, which settle_drift and step_placed read: the settling run's probe puts the
static error at +0.59 ps, the whole deck's own probe at -0.92 ps, and the whole deck's last
ten cycles at -2.70 ps.

## The settling runs' start (run 29 of the README)

The settling runs' model had started from the error the bench placed, not from the one the
run measured. For the frequency step that is wrong by 3 to 3.5 ps, because the tank runs
1 MHz off from the start and its phase moves before the first comparison. The loop bench now
starts the model from each run's first measured error, with C1 and vctrl as preset (the
detector is held until then), as it already did for the whole deck. Run 29 (`signoff sim
signoff/odilc.toml loop` at tt, slow and fast on the tree of commit bfbf52c):

| settling run, +30 ps / -30 ps / 1 MHz (%) | tt | slow | fast |
|---|---|---|---|
| model from the placed error (run 28) | 17.8 / 9.9 / 34.5 | 2.1 / 2.6 / 20.8 | 6.3 / 10.9 / 29.4 |
| model from the measured error (run 29) | 16.4 / 10.0 / 36.1 | 2.1 / 2.5 / 4.7 | 6.5 / 10.9 / 24.4 |

Every other figure of the loop bench is the same as in run 28. The run less the model, in ps,
every tenth comparison from the first:

| run | 0 | 10 | 20 | 30 | 40 | 50 | 60 | 70 | 80 | 90 | 100 | 110 | 120 | 130 | 140 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, +30 ps | 0.00 | -1.57 | -3.09 | -1.22 | -1.87 | -3.44 | -4.65 | -5.14 | -5.06 | -4.58 | -3.86 | -3.00 | -2.15 | -1.39 | -0.78 |
| tt, -30 ps | 0.00 | -1.73 | -1.89 | -2.73 | -1.58 | -1.29 | -1.25 | -0.97 | -0.64 | -0.35 | -0.15 | -0.02 | 0.05 | 0.08 | 0.08 |
| tt, 1 MHz | 0.00 | -2.78 | -3.09 | -2.29 | -2.50 | -3.57 | -4.63 | -5.28 | -5.57 | -5.52 | -5.13 | -4.45 | -3.59 | -2.66 | -1.80 |
| slow, +30 ps | 0.00 | 0.31 | -0.59 | 0.08 | -0.16 | -0.53 | -0.63 | -0.59 | -0.55 | -0.52 | -0.50 | -0.48 | -0.46 | -0.45 | -0.43 |
| slow, 1 MHz | 0.00 | -0.79 | -0.19 | -0.11 | -0.27 | -0.42 | -0.43 | -0.35 | -0.32 | -0.34 | -0.37 | -0.38 | -0.40 | -0.43 | -0.45 |
| fast, +30 ps | 0.00 | 0.17 | 0.47 | -1.31 | -1.14 | 0.25 | 0.22 | -0.31 | -0.87 | -1.32 | -1.63 | -1.80 | -1.88 | -1.88 | -1.85 |
| fast, 1 MHz | 0.00 | -0.78 | 1.30 | 2.29 | 3.54 | 2.91 | 1.17 | -0.18 | -1.10 | -1.67 | -1.98 | -2.10 | -2.11 | -2.05 | -1.97 |

At slow the runs now follow the model within 0.8 ps throughout. At fast every run ends about
1.9 ps below the settling probe's static error, so the probe's static error, not the
dynamics, is most of what is left there. At tt the +30 ps step and the frequency step carry the
same dip of about 5 ps at 50 to 90 comparisons, and the -30 ps step does not: both spend those
comparisons with the feedback edge leading by a few ps, so the settling deck answers small
errors of that sign more weakly at tt than the model. The weak zone that design note
loop-detector-gain saw in a settling run with the trim held, from -9 to -3.5 ps, is on the
same side; the whole deck, whose edges come from the transistor dividers rather than the
behavioural divider's slowed edge, does not show it. Neither has been traced further, so
model_agreement stays pending, with settle_drift and step_placed.
