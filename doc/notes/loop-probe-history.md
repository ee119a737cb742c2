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

## Likely cause

This has not yet been isolated with a run of the pump alone. The pump's current match is
held by its trim loop, whose dominant pole is a 2.9 pF
capacitor behind a one-unit tail. When vctrl moves by a few mV, the replica follows
slowly, so for tens of nanoseconds the up and down currents differ and each comparison
carries an extra charge that depends on how vctrl moved before it. The probe's
alternating errors move vctrl by several mV, so its zero is not the zero of the settled
loop, where vctrl stands still. The same lag adds a slow tail to the loop's response
after a step, which the settling-drift row and the model comparison see.

## Fix

Not made yet. Either the trim loop is made fast against the loop's closed-loop time
constants (about 60 ns at tt and 380 ns at slow), or it is held still while the loop
runs, so that the pump's match does not follow vctrl's movement.

With the detector's matched input inverters (design note loop-static-error) the steps
landed within 3 ps at every corner in run 8 (1.95 ps whole deck at tt, 0.20 / 1.36 /
0.83 ps settling runs at tt / slow / fast), so step_placed and settle_step_placed are met.
What is left is the slow tail: after the step the error undershoots its lock point by
about 5 ps and creeps back at about 0.7 ps every ten cycles, which keeps settle_drift,
model_agreement and lock_settle at slow on the pending list.
