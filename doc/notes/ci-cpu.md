# CI's CPU time

CI's total CPU must stay under 160 minutes, so that a two-core machine finishes, and no
bench but the loop at tt may take over 20 minutes of CPU at a corner. The landing CI of
commit 5b1354e (run 7 of the README) took 442 minutes of CPU and 5427 s of wall time on
its machine. Run 3, which had no whole deck at tt, took 298 minutes. The largest parts
were the whole transistor deck at tt (about 140 minutes), the model bench (31 to 37
minutes a corner), the loop bench at slow and fast (31 to 35 minutes), the spur bench
(24 samples of about 2 minutes) and the osc bench (8 minutes a corner).

## Attempt 1: a longer time step for the whole deck

The whole deck runs with a 4 ps maximum step, and ngspice takes every one of them
(7815 accepted points in a 31 ns start run), so the step bounds the run's cost. We ran
the whole deck's start run at tt (band 8, vctrl preset 0.9087 V, pump off, 31 ns, the
tree of commit 5b1354e) with four maximum steps:

| maximum step (ps) | accepted points | analysis time (s) | tank frequency (GHz) |
|---|---|---|---|
| 16 | 2274 | 45 | 4.72727 |
| 8 | 3937 | 61 | 4.77499 |
| 4 | 7815 | 104 | 4.79229 |
| 2 | 15570 | 187 | 4.79669 |

The trapezoidal rule keeps the tank's amplitude but lags its phase, so the tank runs slow
by about (2 pi f h)^2 / 12: 0.12 % at 4 ps and 0.48 % at 8 ps. The runs follow this
(17.3 MHz from 4 to 8 ps, 4.4 MHz from 2 to 4 ps), and the frequency without the error
is about 4.7982 GHz. A step of 8 ps would halve the cost but move the tank by 23 MHz
(0.11 V of vctrl), which no figure of the loop may absorb, so the step stays at 4 ps.

The same error is in every oscillator run of the project. The osc bench's 3.5 ps step
reads the tank about 0.09 % (4.5 MHz) low, which is small against the cover margins (at
least 80 MHz), and the whole deck's own lock point sits about 29 mV of vctrl off the
continuous circuit's. The loop's figures are taken within one deck, so they are not
moved by it.

## Attempt 2: the model bench runs only what its figures need

The model bench now runs 72 oscillator points at tt instead of 168, a release deck cut
to its phase sweep and the pump deck without its wake transients (design note
model-cpu). Its figures did not move, and it took 811 to 987 s of CPU a corner in run 9,
against 1863 to 2212 s in run 3.

## Attempt 3: no separate ten-cycle run

The whole deck's static-error probe now gives lock_count and lock_sign at every corner,
so the ten-cycle run (about 560 s of CPU at each corner) is gone at tt, and at slow and
fast the probe takes its place at about the same cost.

Run 9, the CI of commit 95bea12, took 364 minutes of CPU and 5977 s of wall time. The
loop bench at tt took 95 minutes of it and the loop bench at slow and fast 28 and 31
minutes, so the 160-minute budget is not met while the whole deck runs 0.7 us at tt.

## Time-outs under four jobs a core

`make test` gives signoff four jobs a core, so that the loop bench at tt starts early. In
run 7 this ran the osc bench's 8 minutes of CPU past its 30-minute time-out at tt. The osc
bench now has `minutes = 60`. In run 9 it took 353 to 390 s of CPU a corner and finished
within it.

## The extracted bank, and a 5 ps step

The extracted bank has every switch as eight finger devices and every bias resistor as
four legs, so the oscillator decks carry twice the bank's devices of the schematic. The osc
bench rose from 353 to 390 s of CPU a corner in run 9 to 638 to 708 s on the first
extraction. We ran the whole deck's tune run (16 ns, band 8, 1.003 V, pump off, tt) with
each bank, two runs side by side: 103.4 s of analysis for the schematic bank and 120.1 s
for the extracted one, 16 % more. Since the whole deck at tt sets CI's wall time (run 9:
5977 s, the landing CI of the same tree: 6531 s, against 120 minutes), that would have
run CI past its limit.

The whole deck's maximum step is now 5 ps. Alone on the machine the same tune run took
60.0 s at 4 ps (4043 points) and 51.1 s at 5 ps (3245 points), and the tank moved from
4.63805 to 4.63509 GHz, the 0.07 % that the trapezoidal rule's phase lag predicts
((2 pi f h)^2 / 12 is 0.12 % at 4 ps and 0.19 % at 5 ps). The deck finds its own lock
voltage from its pump-off runs, and the settling run's oscillator is moved there, so no
figure of the loop depends on this offset.

In run 12 (CI of commit 59a328f) the loop bench at tt still shared its core at priority -5:
its 16 ns tune run took 146 s of analysis against 51 s alone, and its three 31 ns start
runs 202 to 268 s. It now asks for priority -20. Run 12 took 6030 s of wall time and 486
minutes of CPU; the 0.7 us run took 3563 s of analysis (4219 s at 4 ps on the schematic
bank in run 9).

## Priority beside CI

A CI run of commit 7b32b9c failed on the release bench alone: its decks at tt and slow had
not finished within signoff's 30 minutes. Three standby runs and a flow run had been given
nice -10 on the same machine, so with the loop bench's own -20 five processes held five of
the eight cores and the rest of CI's 32 jobs shared three. Run 18 of the README, with only
the flow bench raised to -5 and nothing else beside it, passed. Runs that share the
machine with CI stay at the default priority.

## The block benches, one at a time

The loop, model, osc and flow benches aside, we ran every bench of CI alone with the corners
and samples of its rows, two runs at a time, on the committed cells of commit 10c4bd4. The
figures are the CPU seconds that each run printed (cpu_s), summed over its samples.

| bench | runs at each corner | tt (s) | slow (s) | fast (s) | total (s) |
|---|---|---|---|---|---|
| spur | 8 samples | 318 | 338 | 324 | 980 |
| precharge | nominal, and 5 samples at slow; one more at fast and 125 C | 71 | 443 | 66 + 74 | 654 |
| release | nominal | 144 | 154 | 152 | 450 |
| wincmp | nominal and 10 samples; 10 more at fast and 125 C | 52 | 59 | 232 + 31 | 374 |
| divider | 10 samples | 125 | 111 | 120 | 356 |
| dac | nominal and 10 samples | 74 | 67 | 181 | 322 |
| pfd | nominal | 14 | 13 | 17 | 44 |
| refbuf | nominal | 13 | 13 | 13 | 40 |
| cp | nominal | 10 | 8 | 13 | 31 |
| tspc8 | nominal | 7 | 8 | 8 | 23 |
| vrbias, lpf | nominal | 1 | 1 | 1 | 5 |

The logic bench took 71 s, the bank's configuration 26 s for the whole `signoff run`, `make
netlists layout` 3 s and pytest 4 s. The three faults rerun the pfd, cp and logic benches,
about 150 s together. Under CI's four jobs a core each of these costs more CPU.

## Attempt 4: the release bench's phase runs end at 17 ns

Each of the release bench's eight phase runs went to 24 ns, while the first feedback edge
comes by 14.5 ns at every corner (14.10 to 14.47 ns at slow). The runs now end at 17 ns,
as they already did in the model bench's copy of the deck. The step stays at 5 ps, since a
10 ps step moves the worst edge (design note model-cpu), and the 3 GHz toggle run keeps its
20 ns. An edge that comes after 17 ns now reads as missing, which fails the run just as an
error beyond a third of the reference period did before.

| corner | CPU before (s) | CPU after (s) | release_early_ps | release_late_ps | toggle_ratio_3ghz |
|---|---|---|---|---|---|
| tt | 144 | 103 | -383.93 | -19.35 | 16 |
| slow | 154 | 113 | -107.65 | 256.94 | 16 |
| fast | 152 | 102 | -574.78 | -210.15 | 16 |

The figures, and the table of release and feedback edges of every phase, are the same before
and after at each corner. Both runs are `signoff sim signoff/odilc.toml release` at tt,
slow and fast, the first on the deck of commit 10c4bd4 and the second with the change.

## What the other benches need

The spur bench's samples are three runs of the detector, pump and filter at a 10 ps step (44,
24 and 78 ns, about 29 s) and two oscillator runs (about 10 s). The step sets the charge per
cycle: at 20 ps the static offset of sample 1 at tt moved from 6.070 to -5.140 ps. The
ripple is read over reference cycles 7.5 to 11.5 while it still drifts, and over cycles 3.5
to 7.5, which would end the last run at 51 ns, the eight samples at tt read up to 1.8 uV
(0.12 dB) apart from it. So the spur bench stays as it is.

The precharge bench spends about 80 % of each 70 s run in the fine search steps and the
standby, where the DAC dithers. At a reltol of 1e-3 the precharge at slow moved from 0.5707
to 0.4508 mV, and at 3e-4 to 0.5907 mV, more than the 0.05 mV to which design note
dac-precharge-filter holds this bench, so its reltol stays at 1e-4. KLU gave the same figure
at the same cost.

The divider bench needs the third feedback edge after the release for f_fb_mhz, and it comes
just before the run's end at 24.5 ns. The cp bench's wake runs last 1 us against wakes of 29
to 151 ns. Ending them at 500 ns gave the same wake figures at tt, but the final current
would then be taken at 490 ns, and a pump that creeps back over microseconds could read a
shorter wake, so they stay.

At the fast corner (-40 C) every DC point and operating point of the dac and wincmp benches
goes through ngspice's dynamic gmin stepping: 85 of 86 analyses in a dac sample and 421 of
421 in a wincmp sample, against 9 to 17 at tt and slow and none at fast and 125 C. A sample
takes 13 to 26 s there against 3 to 5 s elsewhere, about 270 s of the two benches. The
stepping comes from the dac cell: it stays without the comparator and with ideal ladder
resistors, and goes without the dac. In the dac deck the transient half, which every static
analysis carries, makes each stepping about four times as costly (3 s against 13 s for a
sample at fast without it). The cause is not found yet.
