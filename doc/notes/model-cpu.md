# Model bench CPU time

## Symptom

The model bench took 1863, 2212 and 2150 s of CPU at slow, tt and fast in run 3 of the
README, against the rule that no bench but the loop at tt takes over 1200 s at a corner.
Run alone at tt on the 8-core machine, the bench as it stood took 1672 s:

| part | CPU (s) | what it ran |
|---|---|---|
| park scan | 207 | 17 codes at 0.85 V, at -40, 27 and 125 °C |
| tuning sweeps | 499 | 9 control voltages for 5, 3 and 5 codes |
| release deck | 321 | 8 clock phases of 24 ns and the 3 GHz toggle check |
| precharge deck | 173 | search, 20 us standby and wake |
| jitter runs | 265 | ISF pair 161, edge noise 62, edges 29 |
| start-up run | 91 | 200 ns |
| pump decks | 90 | default deck 27, one a band 21 each |
| gates, vctrl load, filter | 27 | |

## Cause

Most of it was oscillator runs that no figure reads. The band search keeps the code whose
park frequency is nearest the target, so only the two codes either side of each target
matter. A PCHIP curve between two sweep voltages follows from those two and one more either
side (beyond the window, from the three at that end), so a lock voltage needs four of the
nine voltages and the trim count about eight. The block decks also ran parts that give
none of the bench's figures: the release deck's toggle check, and the pump deck's wake
transients when only its current is wanted.

## Fix

The bench now runs oscillator points on demand, one deck a round, with the code loop
repeated for each temperature and control voltage. Each code's run sets its temperature
with `option temp` after its `reset`, since the reset would restore the deck's own `.temp`.
The osc bench's start-up margin check (an operating point and a 401-point AC sweep) gives no
frequency, so the model's decks leave it out.

The park scan runs codes 0 and 16 at the bench's own temperature, predicts each target's
code from 1/f² (linear in the code, since each code adds one capacitor unit), and runs the
codes around the prediction until each target lies between two neighbouring codes that have
run. The other two temperatures start from the codes predicted at the first, and a target
beyond the codes run there asks for the codes that 1/f² extrapolates to. The sweep starts from
the two grid voltages either side of the park voltage and adds the voltages that the current
curve's lock voltages and trim steps lean on, until none is missing. A target beyond the
points run asks for the voltages around the lock voltage that the end pair extrapolates to.
With frequency falling as the code rises, both give the same code, lock voltage, slope and
trim count as the full scan. The lock voltage is found to 1e-12 V, so that sweep points
away from the crossing do not move it (at 1e-6 V they moved it by up to 0.14 uV).

The block decks the model bench runs are cut to what it reads. The release deck loses its
toggle check, each phase stops at 17 ns, and its step limit is raised from 5 to 20 ps. The
pump deck for the band current loses its wake transients, and the one for the wake time
keeps only the two runs from the enable. The start-up run stops at 80 ns and falls back to
the osc bench's 200 ns when the swing has not settled. The osc deck, its transient and its
3.5 ps step are the osc bench's own.

The release step moves the worst edge a little:

| step limit | worst error at tt (ps) | CPU at tt (s) | worst error at slow (ps) | relock at slow (us) |
|---|---|---|---|---|
| 5 ps | 396.35 (run 1) | 239 (run 6) | | |
| 10 ps | 396.10 (run 7) | 128 (run 7) | 242.40 (run 9) | 1.9400 (run 9) |
| 20 ps | 394.97 (run 8) | 72 (run 8) | 243.69 (run 3) | 1.9467 (run 3) |

At slow the 1.3 ps puts relock one reference cycle later (0.3 %), well inside the 2 % that
relock may move. At tt relock stays at 1.6600 us (runs 1 and 2).

## Runs

| run | what was run |
|---|---|
| 1 | the bench before this change, copied to a scratch folder and run at tt with `signoff sim` alone |
| 2 | `signoff sim signoff/odilc.toml model --corner tt`, alongside run 3 |
| 3 | `signoff sim signoff/odilc.toml model --corner slow`, alongside run 2 |
| 4 | `signoff sim signoff/odilc.toml model --corner fast` |
| 5 | the osc deck as the model bench writes it, at tt, 27 °C and 0.85 V, codes 0, 8 and 16, for 20 ns |
| 6 | an earlier tt run of this change, with the release cut at 17 ns and a 5 ps step |
| 7, 8 | run 6's release deck alone in ngspice, with a 10 ps and a 20 ps step |
| 9 | an earlier slow run of this change, with a 10 ps release step |
| 10 | `signoff sim signoff/odilc.toml model --corner tt` again, alone, on the release deck with the detector's input inverters |

| figure | run 1 (tt) | run 2 (tt) | run 3 (slow) | run 4 (fast) |
|---|---|---|---|---|
| bw_mhz | 2.7552 to 2.9542 | 2.7552 to 2.9542 | 2.8236 to 2.9237 | 2.8149 to 2.9083 |
| pm_deg | 59.016 to 59.811 | 59.016 to 59.811 | 59.079 to 59.315 | 57.503 to 58.831 |
| relock_us | 1.66 | 1.66 | 1.9467 | 1.26 |
| drift_margin_mv | -730.94 | -730.94 | -312.23 | -1571.47 |
| jitter_ps | 0.625 to 0.6367 | 0.625 to 0.6367 | 0.8376 to 0.8467 | 0.5145 to 0.5182 |
| cpu_s | 1672.3 | 1002.3 | 834.4 | 1003.7 |

Runs 2 and 3 ran side by side, and run 4 alone, on a machine that carried three to six
other jobs, and their CPU times carry that load (the precharge deck took 196 s in run 2
against 173 s in run 1). Run 1 ran with no other model bench beside it. The figures of runs
3 and 4 match run 3 of the README (2.82 to 2.92 and 2.81 to 2.91 MHz, 59.1 and 57.5 deg,
-312 and -1571 mV, 0.847 and 0.518 ps), and relock follows the 20-cycle wake wait. The
release deck gained the detector's input inverters between runs 3 and 4, so run 4's release
error (-575 ps worst) and relock come from the new deck. Run 10 repeated tt on that deck
with the machine less loaded: the same figures as run 2 except relock, 1.6533 us from a
worst release error of 380 ps, and 788.7 s of CPU (oscillator 72 points, release 69 s,
precharge 124 s).

## What is left

The oscillator points (66 at tt, in 4 decks) and the ISF pair are now the largest parts, about
45 % and 27 % of the bench's CPU, then the precharge deck (design note ci-cpu, attempt 5, has
the CPU of every run). Each oscillator point is a 7.5 ns run at
a 3.5 ps step, of which the last 2.5 ns are measured. A shorter run would move every tank
frequency, because the tank has not settled by then. We ran the osc deck at tt, 27 °C and
0.85 V for 20 ns at codes 0, 8 and 16 (run 5) and measured the frequency over windows:

| window (ns) | code 0 (MHz) | code 8 (MHz) | code 16 (MHz) |
|---|---|---|---|
| 2.5 to 5 | +1.98 | +1.22 | +0.92 |
| 5 to 7.5 (the bench's) | 0 (5186.15) | 0 (4834.59) | 0 (4539.19) |
| 10 to 12.5 | -2.80 | -1.76 | -1.31 |
| 15 to 20 | -4.77 | -3.03 | -2.26 |

The swing settles within 2 ns, but the frequency keeps falling by 0.3 to 0.6 MHz/ns, so
the 5 to 7.5 ns window reads the tank 2 to 5 MHz high, which is 10 to 25 mV of vctrl at
200 MHz/V. A shorter run would read it higher still, so it was not made. In the jitter runs
the ISF pair (two 45 ns runs at 200 steps a cycle) and the DC sweeps that find the output
gates' switching points (with gmin stepping at every point) cost most, and neither was
changed.
