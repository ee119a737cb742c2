# The static-error probe depends on the pump's recent history

The loop bench places its 30 ps step off the static error that a probe finds: nine
comparisons at placed errors, each judged by the charge that it leaves on the filter.
The step then landed 20.1 ps from the settled mean at slow (settling run, run 3) and
5.3 ps off at tt (whole deck, run 7), against the 3 ps allowed.

## What was run

A scratch settling run at slow (the settling deck of the loop bench, behavioural
oscillator moved to the whole deck's lock voltage of 0.6842 V, pump code 4, the cells
of commit 5b1354e) placed seven errors three times each, one after another. The charge
of each comparison was taken as C2 times the step of vctrl plus C1 times the step of
the node between R1 and C1, which needs no time constant. Some rows:

| comparison | error (ps) | vctrl before (V) | charge (fC) |
|---|---|---|---|
| 1 to 3 | -20.0, -20.2, -20.4 | 0.6842 to 0.6833 | -1.36, -1.40, -1.49 |
| 7 to 9 | -15.4, -17.6, -19.9 | 0.6768 to 0.6766 | -3.67, -4.22, -4.25 |
| 10 to 12 | -2.2, -4.8, -7.5 | 0.6765 to 0.6746 | -7.01, -6.36, -5.84 |
| 19 to 21 | -3.0, -3.9, -5.0 | 0.6819 to 0.6806 | -3.30, -2.03, -1.57 |

At the same error the charge differs by about 3 fC between groups, and within a group it
is still moving on the third comparison. Between comparisons the filter also takes a
charge of up to 0.28 fC a cycle that no pulse explains, and that charge rises and falls
over tens of cycles with the history of vctrl.

## Cause

The pump's current match is held by its trim loop, whose dominant pole is a 2.9 pF
capacitor behind a one-unit tail. When vctrl moves by a few mV, the replica follows
slowly, so for tens of nanoseconds the up and down currents differ and each comparison
carries an extra charge that depends on how vctrl moved before it. A deck of the pump
with its output held, stepped down 5 mV between comparisons at -20 ps, shows it: three
comparisons later the charge is 1.29 fC short, and 0.76 fC is still missing 37 ns after
the step (design note loop-static-error). The probe's alternating errors move vctrl by
several mV, so its zero is not the zero of the settled loop, where vctrl stands still.

## The slow tail after the step

After the step the error undershoots its lock point by about 5 ps and then creeps back
at a nearly constant 0.7 to 0.85 ps every ten cycles, which is a steady frequency error
of about 60 kHz rather than the model's exponential return. This keeps settle_drift,
model_agreement and lock_settle at slow on the pending list (run 8).

It is not the trim loop. A scratch copy of the settling run at tt (the run 8 deck, with
a 100 nF capacitor from the pump's pbias to its supply, so that the trim cannot move in
1 us) creeps the same way: -10.75 ps at 356 ns, -6.87 ps at 689 ns and -3.91 ps at
956 ns, against -10.08, -7.56 and -4.89 ps without it. The tail appeared when the
detector's inputs were matched (L-11 of the design review). Before that the same run at
tt returned exponentially from -21.9 to -18.7 ps.

A second scratch run measured the correction there. It is the settling deck at tt with
both inputs matched, vctrl free and the trim held still as above, with errors placed
from -16 to +6 ps, each twice. With the trim held the two readings of each pair agree
within 0.09 mV, which also confirms that the trim loop is what made the probe's readings
depend on history. The step of vctrl across a comparison:

| error (ps) | -15.7 | -12.5 | -8.8 | -5.7 | -3.4 | -1.5 | +0.3 | +2.0 | +3.7 | +5.2 | +6.5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| vctrl step (mV) | +1.01 | +0.56 | +0.25 | +0.15 | +0.05 | -0.08 | -0.23 | -0.37 | -0.53 | -0.71 | -0.86 |

The gain is about 0.11 to 0.14 mV/ps outside, but only 0.035 to 0.04 mV/ps from about
-9 to -3.5 ps, just below the zero near -2.4 ps. In that zone the feedback edge leads by
a few ps and the two flip-flops fire nearly together. The loop's undershoot after the
step lands in this zone, where the correction is three times weaker, so the error
creeps. Which part of the detector or pump loses gain there is not found yet.

## Fix

The trim loop is to be made fast against the loop's closed-loop time constants (about
60 ns at tt and 380 ns at slow), or held still while the loop runs, so that the pump's
match does not follow vctrl's movement. The slow tail needs its own cause first: the next
step is to find which part loses gain when the feedback edge leads by 3 to 9 ps (the
detector's reset path when both flip-flops fire together, or the two steering pairs
switching at once), with the pump's branch currents as the static-error decks read them.

With the matched detector inputs the steps landed within 3 ps at every corner in run 8
(1.95 ps whole deck at tt, 0.20 / 1.36 / 0.83 ps settling runs at tt / slow / fast), so
step_placed and settle_step_placed are met.

## On the extracted bank (run 12)

With the extracted bank, the re-centred tank and the 5 ps step, the whole deck at tt
started at band 7 and 0.7960 V. Its probe read -0.69 ps, and the step's first comparison
came 29.28 ps after it, as placed. The error then fell far more slowly than the model's,
with no undershoot (doc/plots/lock_transient.png, drawn from that run): the final mean after 0.7 us was
+4.08 ps with 4.13 ps still to go by the last two ten-cycle windows (settle_drift), and
the spread over the last ten cycles 1.119 ps against the 1.16 ps of lock_tt. step_placed,
taken from the final mean, misses by 4.80 ps. The settling run at slow improved (lock_settle
0.476 ps against 1.242 ps in run 8, settle_drift 2.22 against 4.32 ps). Which of the three
changes grew the whole deck's tail was not separated.
