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
sample at fast without it). The cause is ngspice's Newton on the kit's nfet_01v8 of L 0.15 um
when cold, not a floating node or a latch of the cell (attempt 7 below).

## Attempt 5: the model bench

The model bench took 984 s of CPU at tt in the CI of commit 143f914. We ran it at tt with a print of
each ngspice run's CPU (`cpu_by_deck.txt` in its run folder, summed by kind of deck in the log)
on the unchanged tree. The machine carried other jobs, so the run took 2167 s in all, about
twice the CI's figure, but the shares hold:

| part | runs | CPU (s) | share |
|---|---|---|---|
| oscillator points: park scan at three temperatures | 6 decks, 28 points | 380 | 18 % |
| oscillator points: tuning sweeps | 9 decks, 52 points | 626 | 29 % |
| ISF pair, kicked and free (45 ns at 200 steps a cycle) | 2 | 585 | 27 % |
| precharge deck | 1 | 157 | 7 % |
| start-up run, 80 ns | 1 | 86 | 4 % |
| release deck, phase sweep | 1 | 83 | 4 % |
| tail sensitivity runs | 3 | 59 | 3 % |
| cp decks: wake runs 25 s, band currents 29 s | 4 | 54 | 2 % |
| output gates at their switching points, edge transient | 2 | 64 | 3 % |
| varactor gates (settle_osc) | 3 | 39 | 2 % |
| oscillator, pump and filter .noise runs, wincmp, vctrl load, lpf | 14 | 33 | 2 % |

Every ngspice run of the oscillator deck spends about 6 s reading the kit and the cells before
it simulates anything, and the osc bench's start-up margin check (an operating point and a
401-point AC sweep, which give no frequency) took another 4 s in each of the 15 decks. A
point costs about 10 s. Of the 80 points, 20 were not among those that any figure reads: the
end codes 0 and 16 at all three temperatures, a third code where a prediction fell near a
whole code, and sweep voltages at the grid's end asked for by a lock voltage that lay past
the two starting points.

We made three cuts:

- One oscillator deck a round for all three temperatures, without the margin check. Each
  code's run sets its temperature with `option temp` after its `reset`. A deck of codes 0
  and 16 at -40 °C without the check, and one with `option temp=125` after each reset, wrote
  the same traces to the byte as the bench's own decks at -40 and 125 °C. The tt run needed
  4 decks in place of 15.
- The end codes run at the bench's own temperature only. The other two temperatures start
  from the codes predicted there, and a target past the codes run asks for the codes that
  1/f² extrapolates to. In the sweep, a target past the points run asks for the voltages
  around the lock voltage that the end pair extrapolates to, not for the grid's end. At tt
  the bench ran 66 points in 4 rounds in place of 80 in 5, every one of them among the
  earlier 80, and each gave the same frequency to the hertz.
- The lock voltage is found to 1e-12 V. At 1e-6 V it depended on which other points the curve
  held: on the 80 points of the first run, dropping the points no figure reads moved it by up
  to 0.14 uV.

Both tt runs below ran side by side on the loaded machine, the first on the unchanged tree
(with the CPU print) and the second with the cuts:

| part | CPU before (s) | CPU after (s) |
|---|---|---|
| oscillator points | 1234.5 (15 decks, 80 points) | 937.2 (4 decks, 66 points) |
| the rest, unchanged | 1098.7 | 1149.0 |
| cpu_s | 2333.2 | 2086.2 |

The oscillator part fell by 24 %, about 11 % of the bench, or some 110 s a corner in CI. The
rest moves by the machine's load alone. Every line that the bench prints is the same at tt,
to the digit, save the count of points and rounds and the CPU lines, and so is every figure of the three
jitter figure files.

| figure | tt before | tt after | slow after | fast after |
|---|---|---|---|---|
| bw_mhz | 2.9425, 2.9965, 2.9206 | 2.9425, 2.9965, 2.9206 | 2.9021, 2.8960, 2.8405 | 2.8989, 2.9543, 2.8937 |
| pm_deg | 59.022, 59.626, 59.603 | 59.022, 59.626, 59.603 | 59.324, 59.325, 59.063 | 57.525, 58.385, 57.571 |
| relock_us | 1.6533 | 1.6533 | 1.9667 | 1.2667 |
| drift_margin_mv | 202.47 | 202.47 | 114.41 | 209.22 |
| jitter_ps | 0.7706, 0.8339, 0.8802 | 0.7706, 0.8339, 0.8802 | 0.8879, 0.9192, 0.9295 | 0.9179, 0.9823, 1.0385 |
| oscillator points, rounds | 80, 5 | 66, 4 | 59, 5 | 51, 5 |
| cpu_s | 2333.2 | 2086.2 | 1574.3 | 2214.7 |

The slow and fast runs, on the tree with the cuts, ran partly side by side. They match the
unchanged tree's figures in CI to the digits known (slow: 2.902, 2.896 and 2.841 MHz, 1.967 us, 114.41 mV, 0.888
to 0.930 ps; fast: 2.899, 2.954 and 2.894 MHz, 1.267 us, 209.22 mV, 0.918 to 1.039 ps). We did
not run the unchanged tree at slow or fast on this machine, so their CPU before is the CI's
(about 930 to 980 s a corner). Their CPU after carries the machine's load, as at tt: the fast
run's ISF pair alone took 746 s.

The rest stays, for these reasons:

- The ISF pair: its step sets the tank's frequency, and fewer or closer kicks move the
  oscillator's figures. Ending it at the last read window would save about one of its 217 periods.
- The oscillator points: the 7.5 ns run and its 3.5 ps step set every tank frequency (design
  note model-cpu and attempt 1).
- The precharge deck gives the C1 error, which relock takes, from its whole search, standby
  and wake.
- The start-up run never sets the wake time, since a run that settles within 80 ns puts it
  below the logic's 267 ns wake wait, but it gives the printed start-up time, so it stays.
- The output gates' switching points: 51 of the deck's 55 s go to the DC sweeps, each point
  through gmin stepping, and the meas interpolates between the sweep's points, so the sweep's
  points stay. The .noise sweeps take the other 4 s.
- The cp decks for the band currents: only the last of their ten code and voltage cases gives
  icp_ua. A copy cut to that case gave the same 152.516 uA in 3.6 s against 9.6 s, but the
  deck's other figures are then never set and ngspice reports them as errors, so the cut
  needs a deck edit of its own. It would save about 15 s of the loaded run.

## Attempt 6: the oscillator benches

The osc bench runs five decks a corner. Each of the three window decks (0.45, 0.85 and 1.25 V)
loads the circuit (about 1.2 s), checks the start-up margin at code 16 with an operating point
and a 401-point AC sweep (0.3 s), and runs the 17 codes, each after a reset (0.5 s, since a
reset parses the deck again) as a 7.5 ns transient at the 3.5 ps step. The two local decks
run the crossing code 50 mV either side of the crossing. One transient at tt takes 2153
timepoints at 3.4 Newton iterations a point and 10.3 s of analysis, 7.5 s of it in device
loading (1868 equations, most of them the extracted bank), on this machine beside other
runs. So the 53 transients are about
90 % of the bench, and every one is read. The 51 window points give the frequencies behind
cover, overlap, R-squared, the step and the crossing, and the least swing. The 48 with an
off unit give switch_voltage, and the local pair gives kvco_local_mhz_per_v. Neither the
5 ns settling nor the 2.5 ns window can be shortened without moving the frequencies
(design note model-cpu), and the step stays.

What the bench ran without reading was the margin check in the two local decks, since only
the window decks' startup_ratio makes startup_margin. The local decks now leave it out,
which saves about 0.8 s each, under 1 % of the bench. Every code's trace at tt is the same
file, byte for byte, as before.

We also tried setting the band code with `alter` on the code sources in place of
`alterparam` and a reset, which would have saved the 58 resets (about 29 s a corner). Without
the reset, the operating point of each transient starts from the last one's final solution
and can settle on another state of the bias. At tt and 0.85 V, code 8 after code 0 ran with
a tail of 5.8 mA instead of 3.5 mA over the window (ibias at 0.489 V instead of 0.574 V) and
still had not settled. So the resets stay.

The start-up bench runs one transient a run at a 5 ps step, six in CI (tt, slow, slow at
-40 C, slow at -40 C and 1.89 V, and fast with its passives-high copy). It ran to 200 ns
(40028 points), while the swing reaches 90 % within 43 ns of en at every run. The rest of the
run sets only the references: the final swing (the largest |vd| over the last 10 ns) and the
channel's final 2 ns average. Neither has settled at 200 ns. From 100 to 200 ns the swing
still grows by 0.08 to 0.13 % and the channel moves 0.9 to 2.1 mV, so the stop moves both
figures. startup_ns is the first sample at 90 % of the final swing, and that sample jumps
by half a tank cycle (about 0.105 ns) when the reference moves enough. The 200 ns traces
cut short at each stop gave:

| run | 100 ns | 120 ns | 140 ns | 160 ns | 200 ns |
|---|---|---|---|---|---|
| tt | 34.77 / 62 | 34.77 / 62 | 34.88 / 60 | 34.88 / 60 | 34.88 / 60 |
| slow | 39.16 / 68 | 39.27 / 72 | 39.27 / 68 | 39.27 / 68 | 39.27 / 66 |
| slow, -40 C | 42.74 / 66 | 42.74 / 64 | 42.74 / 64 | 42.74 / 64 | 42.74 / 62 |
| slow, -40 C, 1.89 V | 41.18 / 48 | 41.18 / 48 | 41.18 / 48 | 41.28 / 48 | 41.28 / 46 |
| fast | 30.85 / 54 | 30.85 / 52 | 30.85 / 50 | 30.85 / 50 | 30.85 / 50 |
| fast, passives high | 42.36 / 42 | 42.36 / 42 | 42.36 / 42 | 42.36 / 42 | 42.36 / 42 |

Each entry is startup_ns (or startup_passives_high_ns) and then channel_settle_ns. The
channel's check that the last quarter of the run has settled fails at 90 ns at slow, so
100 ns is the shortest stop that works at all. The stop is now 160 ns, the shortest in
10 ns steps at which neither startup_ns nor startup_passives_high_ns moves, and the runs take
32029 points, 20 % fewer. Against the 112 to 218 s a run of the last CI, that is about 150 s. A 100 ns stop would
halve the runs but put startup_ns one half cycle early at tt, slow and slow at 1.89 V, so
it was not taken. The osc bench's T_STOP stays at 200 ns for the model bench, which falls
back to it when its 80 ns start-up run has not settled. Up to 160 ns the new runs' traces are
the same as the 200 ns ones, except for the last point. That point lies at exactly 160 ns and
enters the channel's last average, so the runs gave channel_settle_ns of 68, 62 and 46 at
slow, where the cut traces give 68, 64 and 48.

| figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| startup_ns | 34.8775 | 34.8775 | 39.2725 | 39.2725 | 30.8475 | 30.8475 |
| at -40 C (slow) | | | 42.7425 | 42.7425 | | |
| at -40 C, 1.89 V (slow) | | | 41.2825 | 41.2825 | | |
| startup_passives_high_ns | | | | | 42.3625 | 42.3625 |
| channel_settle_ns | 60 | 60 | 66, 62, 46 | 68, 62, 46 | 50, 42 | 50, 42 |
| start-up bench, cpu_s | 263.5 | 187.4 | 225.0, 221.6, 255.4 | 184.0, 159.0, 198.0 | 487.3 | 390.9 |
| osc bench, cpu_s | 679.3 | 764.2 | | 726.8 | | 552.3 |

Every figure of the osc bench at tt printed the same before and after, and at slow and fast
every figure was that of the unchanged tree to the printed digit (cover_low 4.2679 and
4.5774 GHz, cover_high 5.0407 and 5.1901 GHz, overlap 216.5 and 324.8 %, R-squared 0.99786
and 0.99862, switch_voltage 1.445 and 1.672 V, tail 3.074 and 3.912 mA, startup_margin 2.32
and 5.12). The CPU times carry the load of other runs on the machine (the osc bench took
353 s at tt in the last CI against 679 s here), so the start-up bench's cut is better judged
by its points than by its seconds. The runs were `signoff sim
signoff/odilc.toml osc` and `oscstart` at tt, slow and fast, before on the tree of commit
9233ff0 (the osc bench at tt only) and after with the change. signoff runs the cold rows'
at= settings at every corner it is given, so the runs at fast also repeat fast at -40 C and
1.89 V, which is the fast corner itself.

## Attempt 7: the DAC, comparator and precharge benches

### Why the fast corner steps gmin

Every DC solution of the dac cell is unique: the code inverters, the leg inverters and the
R-2R ladder have no loop, and the comparator has mirror loads and no latch. The stepping comes
from the nfet_01v8 of L 0.15 um when it is driven on hard and its drain is far from ground at
the start of Newton. The smallest case is one such nfet (W 3 um, gate at 1.89 V) with 20 kohm
from its drain to 1.89 V. At ff or tt and -40 C, or at ff and -20 C, ngspice's direct Newton
does not converge from its first guess within any iteration limit (we tried up to 5000), and
the analysis falls back on dynamic gmin stepping, which finds 17.0 mV. At 0 C and above, at ss
and -40 C, or with L 0.18 um, it converges in about ten iterations. From a start with the drain
at or below 0.3 V (a .nodeset) it converges at -40 C too, and from a start at 0.9 V or above it
fails. The device's I-V curve is smooth and monotonic there, so this is a Newton cycle of the
model and ngspice's limiting, not a property of the circuit. A pfet leg of the same kind
converged in every case we tried.

In the cell, the cold nfets that meet this are the pull-downs of the low ladder legs (2 x 3 um)
and the termination switch. In the dac bench the loop filter's hold switch is a third case: it
is on, and its drain (bottom) sees nothing but C1, so at DC it is held by that switch alone. A
lone nfet of the hold switch's size with a floating drain steps gmin at -40 C and converges
directly with a .nodeset of its drain at 0 V. In a DC sweep every point starts from the
last point's solution, but a point whose direct Newton fails restarts from ngspice's first guess,
so once a point fails, most of the sweep's points step gmin.

### Nodesets at ground, not kept

We started every ladder leg at ground with a .nodeset (and the hold switch's drain in the dac
bench). A nodeset only moves Newton's start, so no figure can move beyond the solver's
tolerance, and it masks no second state, since there is none. We ran `signoff sim` of the dac
and wincmp benches with `--corner tt`, `slow` and `fast` and `-j 1`, two runs at a time, on the
tree of commit 9233ff0 and with the nodesets. Every figure of every run printed the same except
one comparator sample at tt and one at slow (tt sample 3: above_mv 9.99244 against 9.99234 mV;
slow sample 8: above_mv 18.7757 against 18.7756 mV), each moving by 0.1 uV, and dac_code0_v at
slow (39.6867 against 39.6866 uV). Gmin steppings and CPU, summed over the nominal run and every
sample of each run:

| bench, corner | gmin steppings before | after | CPU before (s) | after (s) |
|---|---|---|---|---|
| dac, tt | 269 | 462 | 148 | 235 |
| dac, slow | 76 | 140 | 90 | 192 |
| dac, fast | 947 | 334 | 308 | 287 |
| wincmp, tt | 341 | 1382 | 142 | 285 |
| wincmp, slow | 824 | 2698 | 152 | 368 |
| wincmp, fast | 4636 | 448 | 475 | 291 |

The nodesets cut the stepping at fast by a factor of three to ten, but they raised it at tt and
slow, where some samples then stepped gmin in every analysis (dac sample 1 at tt: 9 steppings
without the nodesets and 86 with them). In that sample it was the nodesets of the transient
half's legs that did it, although those legs sit at code 0 and so at ground: without them 18
steppings remained, and with the hold switch's nodeset alone 9. The same subsets left a fast
sample at 86. Why a start at ground hurts some samples at tt and slow was not found. Over the
three corners the two benches took 1315 s before and 1658 s after, so the benches are unchanged.
Note that the CPU figures of this table were taken with five to six other jobs on the eight
cores of the machine, and the same deck varied with the load (the comparator's nominal run at
fast took 26 s in one run and 43 s in another). The gmin counts do not depend on the load.

### The precharge bench

The precharge bench's cost is its one long transient (about 147 us of simulated time with a
20 ns maximum step and every dither edge a breakpoint), not its two operating points, so the
gmin stepping at fast costs it little. Its reltol stays at 1e-4 (see above), and we found no cut
of it that keeps its figures. In the runs of this attempt (tree of commit 9233ff0, same load as
above) the nominal run took 119 s at slow and the five samples 100 to 125 s each.

## CI with the tail reference

Run 22 of the README (CI of commit e098b03, before attempt 5 was committed) took 6162 s of
wall time and 565 minutes of CPU. Its machine gave every process about 2.4 times the CPU
seconds that run 20 (CI of commit 143f914) took for the same benches:

| bench | run 20 (s) | run 22 (s) | ratio |
|---|---|---|---|
| osc at tt, slow, fast | 353, 333, 364 | 840, 808, 873 | 2.4 |
| model at tt, slow, fast | 984, 869, 931 | 2583, 2244, 2507 | 2.6 |
| loop at slow, fast | 856, 954 | 2001, 2159 | 2.3 |
| flow | 1227 | 2567 | 2.1 |

The loop bench at tt took 6088 s (its 0.7 us run 3525 s of analysis, against 1770 s in run
15), the loop bench 171 minutes over the three corners, the model bench 122, the spur bench
53, the flow 43, the osc bench 42, the start-up bench 23, the divider bench 19 and the rest
about 89. Scaled by 2.4, run 22 is about 235 minutes on run 20's machine, against 218 in
run 18: the start-up bench, the tail's noise and sensitivity runs and the bias rows came in.
On run 22's machine the whole CI took 103 minutes of wall time on eight processors, so on
two such processors it could not finish within 120 minutes.

## Attempt 8: the loop bench's critical path

The project's CI of commit fa48de9 did not finish within its 120 minutes: signoff's spec
check alone took 7095 s there. Its critical path is the loop bench at tt: the oscillator's
tuning runs, the hold runs that find the preset, the settling deck's probe, and then the
whole deck's 0.75 us run, with everything else beside it. Three changes shorten it:

- No third hold run when the secant's next preset moves the first comparison by at most
  4 ps (the tank's phase drift between the hold and the preset, release_drift in
  benches/loop.py; hold pairs of run 25 at tt and slow moved by 2.4 and -7.9 ps against 2.8
  and -9.0 ps from it). At tt the second hold run's preset moves it by +2.59 ps (run 28), so
  the whole deck starts one hold run earlier, about 4 minutes on this machine. At slow the
  third run is still made.
- The settling runs, the probe and the logic's power run go side by side at every corner, and
  the logic's power run no longer waits for the whole deck.
- `make test` gives signoff six jobs a core instead of four. signoff queues its runs in the
  order of the locked rows (osc 3, model 4, spur 24, divider 30, then the loop bench), so the
  loop bench at tt, the 62nd, starts once 13 runs have ended instead of 29. Each job takes
  about 265 MB with its command; run 28 peaked at about 10 GB used on its eight processors.

Run 28 (CI of commit d55f762, eight processors about as fast as run 20's machine) took
2841 s of wall time and 335 minutes of CPU. The loop bench at tt started 3 minutes in, its
hold runs took 200 and 246 s of analysis, its whole deck started 12 minutes in and took
2035 s of analysis, and signoff's spec check ended after 2737 s. On run 22's machine, which
took about 2.2 times as long for the same bench (the osc bench at tt took 840 s there and
378 s here), that is roughly 6000 s for the spec check, under CI's 7200 s but not by much.
The total CPU is not cut: the loop bench took 139 minutes over the three corners (68 at tt),
the model bench 63, the spur bench 25, the flow 23, the osc bench 19, the start-up bench 10
and the divider bench 9, so ci_cpu stays pending.
