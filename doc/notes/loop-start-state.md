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

## Hold runs: the long runs start settled

The long runs of the whole deck (its probe and the 0.7 us run) now hold the divider eight
reference cycles longer, so the detector's first comparison comes near 75 ns instead of 22 ns,
with the pump on from the start. The same eight cycles are added to the run's end. Hold runs
find the preset first. Each is the long run up to its first comparison and reads the tank's
frequency, vctrl's mean and C1 over the 20 ns before it.

The first hold run, at the oscillator-alone lock voltage with vctrl and C1 both at the preset,
showed where the offset of run 22 came from. As the tank's swing grows, the varactor gates take
charge off vctrl, and C1 gives it back through R1: at tt 25.2 fC left C1 and C2, and 55 ns later
C1 still sat 0.73 mV above vctrl's mean while the tank drifted by 109 kHz in 10 ns. The later hold
runs therefore start vctrl above C1 by that charge over C2 (13.2 mV at tt, 6.6 mV at slow), and
step the preset by the secant of the settled frequency against vctrl's mean. The pump code of
those runs comes from the oscillator's own curve at the voltage where the first hold run says
the whole deck locks. Run 23 of the README (`signoff sim signoff/odilc.toml loop --corner tt`
on the tree before the divider latency below) gave:

| run | preset (V) | lift (mV) | tank less 4.8 GHz (kHz) | drift in 10 ns (kHz) | C1 less vctrl (mV) |
|---|---|---|---|---|---|
| hold0 | 0.81631 | 0 | -5029 | -108.6 | +0.73 |
| hold1 | 0.78911 | 13.17 | +27 | -34.5 | +0.08 |
| hold2 | 0.78925 | 13.17 | +1 | -31.5 | +0.09 |
| long run, before its step | 0.78925 | 13.17 | +2.8 | -28.8 | +0.08 |

The long run ended in lock at 789.19 mV, 0.1 mV from C1 at its start, instead of 9 mV as in
run 22. The model, started from the run's measured C1 and vctrl against that lock voltage,
follows the whole deck within 18.6 % (94.5 % in run 22), the achieved step reads 31.31 ps
(step_placed 1.31 ps, 6.36 ps in run 22), the whole deck's settle_drift 1.06 ps (4.36 ps) and
lock_tt's spread 0.30 ps (1.153 ps). So the start state explains the slow tail behind all three
earlier attempts at tt (the detector's inverters, the trim held still, the replica capacitor to
out): each was read on a deck whose C1 was still walking to its lock voltage.

What the start does not explain is the settling runs, whose oscillator and divider are
behavioural and start in lock by construction. In run 23 they gave 21.3 % (+30 ps), 18.4 %
(-30 ps) and 22.2 % (1 MHz from phase lock), and the settling run's settle_drift 1.48 ps.

## The linear loop's own tail

settle_drift extends the last two windows' change with the slowest closed-loop time constant.
The model of the tt loop (run 22's Icp, R1, C1, C2 and delay) itself reads 1.76 ps this way 102
comparisons after a 30 ps step, 1.16 ps after 120 and 0.52 ps after 150, with an undershoot of
5.2 ps. The whole deck's 0.7 us after its step is close to the least length at which a loop that
follows the model meets the row.

## Two steady states of the whole deck

Two runs of the same hold deck, the same preset and the same time steps, differing only in the
vectors saved (a diagnostic run that also saved the oscillator's bias nodes, 200 ns long), parted
in the fifth digit of the tank's voltage after the first step of 50 fs and settled 0.6 MHz apart
at the same vctrl and C1, with 1.7 mV more tank amplitude, 0.55 mV more tank common mode, 5 uA
more oscillator current and 9 uA more divider current in one than in the other, from 10 ns to the
end. The operating points at time zero were the same to every printed digit. In the diagnostic run
the oscillator's bias nodes (vb, v0, x1, ct, the vrbias lines) and the pump's pbias moved little
after 90 ns (vb by 0.17 mV from 50 to 200 ns) while the tank's frequency stayed within 20 kHz
from 90 to 200 ns, so none of them is a slow state of the size seen. That is the size of the 3 mV move of the lock point that the second
review saw between two presets: the deck can start in either state, and which one it takes is
decided in its first nanoseconds. We take the divider's phase at start-up as the likely cause but
have not shown it. Every run of the loop bench's whole deck saves the same vectors and runs the
same steps up to its first comparison, so the hold runs and the long run share one state.

## Divider latency by edge count

The model bench now pairs the feedback edge with the I-clock edge that the counter counted,
and the tank-to-I stage through the CML divider's toggle (design note model-relock-inputs). The
old pairing, each edge with the latest edge before it, read the latency modulo a period: 178 ps
at tt where the paired figure is 804 ps (a 31 ns run of the whole deck at tt, band 7, 0.7893 V).
The loop bench's hold runs take the paired figure for the model and the settling deck's
behavioural divider, so the settling runs and the model comparisons of run 23 are to be read
again.

The first CI of this form (commit 4a47e12) stopped in the loop bench at tt: in the first hold
run the counter's ripple gave 589 ps from the I clock to the feedback edge and the count
1007 ps, one I period more. The release came 20 ps before an I edge, which toggled q1 but was
not the counter's first counted edge. The pairing now takes the next I edge as the first when
the one found lies within 0.1 ns of the release, and still fails when neither start agrees with
the ripple. That CI was stopped there and started again on commit 0c725a4 (run 25).

## The extra loop gain is the pump's trim loop

The review saw the whole deck fall faster than the model in its first 100 ns, as if the loop
gain were about 10 % higher. We read the charge of each comparison from the saved waves of run
25 (the whole deck at tt and the nine settling runs), as C1 times the zero node's change plus C2
as vctrl sees it times vctrl's change, from the middle of one reference period to the middle of
the next (1 ns averages). Against the error of the comparison in between, that charge is not
the cp deck's current times the error. After the +30 ps step at tt the ratio climbs from 212 to
295 uA over the first seven comparisons against 166 uA from the cp deck, then falls through
zero as the error nears its static value. The whole deck's probe, which starts settled and
places single errors, reads 166.6 uA for its first comparison, so the pump's gain itself is right.

The excess charge follows vctrl's move away from its own recent mean. We fitted it as
g (v - m) with m a first-order lag of vctrl of tau reference periods, per run:

| run | Icp, cp deck (uA) | free fit (uA) | excess rms (fC) | best tau (periods) | g (fC/mV) | rms after (fC) |
|---|---|---|---|---|---|---|
| whole deck, tt, +30 ps | 166.0 | 237.5 | 0.733 | 6 | 0.531 | 0.115 |
| settling, tt, +30 ps | 166.0 | 236.5 | 0.688 | 6 | 0.564 | 0.151 |
| settling, tt, -30 ps | 166.0 | 203.3 | 0.533 | 5 | 0.547 | 0.115 |
| settling, tt, 1 MHz | 166.0 | 153.9 | 0.338 | 6 | 0.447 | 0.247 |
| settling, slow, +30 ps | 131.3 | 204.4 | 0.806 | 10 | 0.454 | 0.069 |
| settling, slow, -30 ps | 131.3 | 204.3 | 0.806 | 10 | 0.453 | 0.079 |
| settling, slow, 1 MHz | 131.3 | 175.4 | 0.353 | 8 | 0.463 | 0.044 |
| settling, fast, +30 ps | 192.2 | 224.1 | 0.435 | 3 | 0.725 | 0.107 |
| settling, fast, -30 ps | 192.2 | 255.2 | 0.522 | 5 | 0.553 | 0.190 |
| settling, fast, 1 MHz | 192.2 | 301.7 | 0.399 | 20 | 0.328 | 0.124 |

A charge that follows vctrl itself (no lag) does not fit (0.550 fC left of 0.733 in the whole
deck). The sign adds to the pump's charge while vctrl moves, so it is extra loop gain for the
first few comparisons, and it then pulls the other way as the trim catches up, which is the
slow ringing at slow (its lag of about ten periods is the longest). This is the trim loop that
design note loop-detector-gain found holding pbias against the replica node. The same term is
in the whole deck and in the settling runs, so the settled start does not remove it, and it is
what the model lacks in all three stimuli. The fit was made by a short script over the saved
waves that is not in the repository; the cp transfer deck that gives the trim state at every
corner is the model's input (design note loop-trim-state).
