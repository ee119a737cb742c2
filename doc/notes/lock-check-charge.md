# Charge of the lock check on vctrl

## Mechanism

In ACQUIRE and LOCKED the DAC's filtered output (out) glides between WINDOW low and WINDOW
high under the window comparator, once in each half of every lock window, while vctrl sits at
the lock voltage. Almost all the charge that reaches vctrl comes through one device: XM19 in
wincmp, the vctrl-side input of the lower comparator (nfet_01v8_lvt, 3 x 6/1.5 um). The DAC's
open park switch and the upper comparator's vctrl input (XM8) add at most 0.2 nA together.

While out is below vctrl, XM19 is on and in triode. Its drain (b_d2) sits a few mV above its
source (b_tail), and both follow out through the other input (XM18) at about 0.8 V/V. The
channel under XM19's 27 um2 of gate therefore rides up with the DAC, and the gate takes the
difference from vctrl. When out passes vctrl, the lower comparator flips, b_d2 swings from
0.39 to 1.72 V in about 3 us, and XM19's channel pinches off at the drain, which gives a
burst of charge. Above vctrl XM19 is saturated and b_tail still follows out, so a smaller current
remains. We measured this with scratch copies of the bench deck that held each input of the
comparator from a source of its own.

At tt with vctrl at 0.80 V the current on vctrl during the rising glide is:

| DAC output | current | equivalent capacitance |
|---|---|---|
| 0.48 to 0.75 V | 1.2 nA | 146 fF |
| 0.78 to 0.82 V (crossing) | up to 3.3 nA over 1 us | up to 400 fF |
| 0.83 to 1.24 V | 0.4 nA falling to 0.1 nA | 50 to 12 fF |

The DAC moves 8.24 mV/us during the glide (a sixteenth of 28.1 mV every 213 ns). The current
scales with that rate, so the charge of a check is the same with or without the glide, and
only its spread in time changes.

## Before: the jump

With the old check the DAC code jumped from 17 to 44 at once. At tt with vctrl at 0.80 V that put
71.7 fC on vctrl, 65.5 fC of it within 1 us, with a largest mean current of 103 nA over a
213 ns frame. The earlier review's 79 fC came from a run with vctrl floating on C1 and C2,
which moved by 2.42 mV and changed the comparator's own operating point as well.

## After: the glide

The lockcheck bench runs both checks of a window at every corner, each over its whole half
window, with vctrl held by a source in the locked loop's place. The code bits come from kit
buffers driven with the logic's exact code sequence (ramp and dither, as in odilc_ctrl).

| corner | vctrl (V) | charge, falling / rising check (fC) | worst 1 us (fC) | largest frame current (nA) | CPU (s) |
|---|---|---|---|---|---|
| tt | 0.881 | -83.6 / +84.0 | 4.49 | 6.11 | 76 |
| slow | 0.80 | -65.2 / +80.3 | 3.75 | 5.03 | 79 |
| fast | 0.88 | -83.4 / +83.9 | 4.63 | 6.40 | 79 |

The worst 1 us always contains the crossing, and the falling check is worse than the rising
check at every corner. At slow (125 °C) the two checks differ by a leakage of about 0.07 nA
that flows the same way in both. The worst 1 us moves by several percent with where the
crossing falls in the dither's pattern. At tt it read 3.98, 4.16, 4.26, 4.34 and 4.22 fC with
vctrl at 0.60, 0.80, 0.86, 0.886 and 1.00 V, and 4.12, 4.19 and 4.49 fC at the three bands'
lock voltages that the model bench found (0.986, 0.831 and 0.881 V). The bench holds vctrl at
0.881 V at tt. At slow and fast it takes the 4.80 GHz band's lock voltage from the standby
runs, so the bands' own lock voltages there may read some percent higher.

A run over 16 codes around the crossing alone missed the charge that flows over the rest of
the glide (16 of 72 fC at tt and 0.80 V), so the bench runs whole halves. Over the crossing,
a maximum step of 10 ns with the default tolerances gave the worst 1 us within 0.14 % of a run at
0.5 ns and reltol 1e-5, so the step need not resolve the code edges, whose own charge cancels
within a cycle.

## Row

lock_check_charge is the largest charge that reaches vctrl in any 1 us of either check, and
must be at most 3 fC. One us is a few of the loop's own time constants, so the locked pump
cancels the charge as a current. At 3 nA this costs a static error of 3 nA x 6.67 ns / 166 uA
= 0.12 ps at tt, a tenth of lock_tt's 1.16 ps. The glide spreads the charge about 15 times
thinner than the jump, but the row is not met at any corner. It would take a glide about 1.5 times slower through the
crossing, which the 2^14-cycle window does not leave room for (the next slower rate does not
reach the far code within a half), or a comparator whose vctrl-side device keeps its channel
still while the DAC moves.

## In the jitter estimate

The check's current is periodic at the lock window (218 us). The model bench runs both checks
at each band's lock voltage and passes every harmonic between 10 kHz and 30 MHz through the
loop's transfer from pump current to output phase, so a line well below the bandwidth sees the
static error i x T_ref / Icp and the dither's lines above it are filtered. The result is added
to the device noise as one more source, lock check.

At tt the check adds 20.0, 18.9 and 21.4 fs rms at 4.70, 4.80 and 4.90 GHz to totals of 757, 821
and 870 fs, which is 0.05 to 0.07 % of the variance. The worst band's jitter moves from
0.8693 to 0.8696 ps. Taken as the static error i x T_ref / Icp at every harmonic, the same
current would give about twice as much, most of it in the dither's line at 9.4 MHz (75 MHz / 8),
which the loop does not follow.

## A slower glide, one side a window

A second way was simulated but not built: check one side per lock window, alternating, so that
the DAC has a whole window of 16384 cycles to cross vctrl once, and glide a sixteenth every
32 cycles. The lockcheck deck with that sequence (frame 32, span 16384, the bench's lock
voltages, run outside CI from the same headers and cells as the runs above) gives 2.76, 2.00
and 2.76 fC in the worst 1 us at tt, slow and fast, with the same whole charge per check
(83 to 88 fC) and a largest current of 3.5, 2.3 and 3.3 nA. It meets the row at every corner.
The logic would then see each side every other window, so ACQUIRE's give-up on two windows
outside in a row becomes two checks of one side, and the lock flag's checks need the same
care; that RTL change, its cases and the flow are the next step.
