# Whole deck's start state

The whole deck at tt presets C1 (the zero node) and vctrl at the pump-off lock voltage that
its start runs find, 799.5 mV in run 22 of the README. With the tank running, though, vctrl's
mean over a reference cycle sits well below C1 from the first cycle on, and the slow tail of
the lock transient is C1 walking down to it. Cycle means of run 22's 0.7 us run (run.dat of
the loop bench at tt, read after the run), with the step placed at the fourth reference edge:

| window from (ns) | vctrl mean (mV) | C1 (mV) | C1 less vctrl (mV) |
|---|---|---|---|
| 0 | 789.73 | 799.34 | +9.62 |
| 13.3 | 792.91 | 799.08 | +6.17 |
| 53.3 | 788.95 | 798.18 | +9.22 |
| 133.3 | 788.61 | 796.28 | +7.66 |
| 266.7 | 787.58 | 793.70 | +6.12 |
| 400.0 | 787.94 | 791.89 | +3.95 |
| 533.3 | 788.33 | 790.74 | +2.41 |
| 693.3 | 788.66 | 789.95 | +1.29 |

vctrl's mean settles near 788.6 mV within the first 100 ns and hardly moves after, while C1
falls 9.4 mV over the run, about 280 fC off the 30 pF capacitor through the integral path.
This is the "final mean still falling" of step_placed and the slow tail behind
model_agreement at tt: the model starts with C1 at vctrl, and the deck does not. The offset is
there within the first cycle, as the tank's swing grows, so it is likely the swing coupled
through the varactors' gates onto vctrl (not yet shown by a run without the varactors). The
start runs find the preset that puts the tank at 4.8 GHz, and C1 takes that preset, not the
lower mean that vctrl then holds. A start in lock
needs C1 at the mean vctrl that the loop holds, and the step only after C1 less vctrl's mean
has settled; that is the next change to the loop bench.
