# Model inputs and relock from measured decks

The model bench builds the loop after gain trim at each corner and computes bandwidth, phase
margin and relock from it. Every input comes from a deck that the bench runs itself at the
same corner, with the corner's header and cells in front of it, and the bench prints each
input beside the deck it came from. Benches share no results, so a deck that the loop bench
also runs is run again here.

A deck that is not in the tree, or that no longer echoes the figure that the bench reads,
fails the bench. There are no design values to fall back on.

## Loop inputs

| input | deck and figure | used as |
|---|---|---|
| R1, C1, C2 | benches/lpf.sp: r1_kohm, c1_pf, c2_pf | the filter as vctrl sees it |
| C2 as vctrl sees it | lpf, settle_osc.sp (varactor gates), vctrl_load.sp (pump, DAC switch, comparator, wiring) | the sum |
| pump current | benches/cp.sp without its wake runs: icp_ua at .param code and .param vout | Icp at the trimmed code and the lock voltage |
| tank to I | benches/divider.sp, stopped at 13 ns: tank, CML divider output and I clock | mean delay over the I edges after the release |
| I to feedback | the same run, with the detector's two input inverters and tspc8 on the feedback | paired by count (below) |
| reference to UP | benches/pfd.sp: reference and UP edges of its two cycles without phase error | pfd_latency_ps |

The loop delay is half a reference period for the detector's sampling plus the three latencies.

The divider's latency is longer than the periods of its own clocks, so pairing each output edge
with the latest input edge before it reads the latency modulo that period. At tt the tank to I
path takes 211 ps against a 208 ps tank period (29 ps in the CML divider, 181 ps in cml2cmos),
and I to the detector's feedback input takes 604 ps against a 417 ps I period. Pairing each I
edge with the latest rising tank crossing, and each feedback edge with the latest I edge, gives
2 ps and 187 ps on the same run, 0.63 ns short in all.

The bench therefore pairs each step with the edge that caused it. The CML divider must toggle
within half a tank period to divide, so its output is paired with the latest tank crossing of
either sign, and cml2cmos follows within one I period. tspc16 is released in state 5 and its
output rises on the step from 8 to 7, the 14th counted I edge. The first counted edge is the I
edge before the first toggle of the counter's first stage, and the feedback edge is paired with
the 14th edge from it. The bench also walks the ripple back through the four stages (each
faster than its own clock), and it fails if the two pairings disagree, for example after a
change of the preset.

## Relock from the wake request

Relock is counted from the wake request, the standby pin falling. It has two parts, the time to
the loop's first comparison and the loop's settling after it.

| step | source |
|---|---|
| logic clock edges from the pin to osc_en, the DAC's release (park low) and the divider's (div_rst_req low) | odilc_ctrl in Icarus from SLEEP, benches/wake_count.sv |
| wait for the next rising reference edge | one reference period (6.67 ns), a bound |
| div_rst_n after that edge | benches/refbuf.sp: release_latency_ps, the larger of its two releases |
| first compared feedback edge after the release | benches/release.sp, cut as for the release error: first_fb_ps, latest over the I clock's phase |
| pump wake from osc_en | benches/cp.sp: wake_ns, worst of up and down at code 15 |
| oscillator start-up from osc_en | the oscillator bench's start-up deck, 90 % of the final swing |

The testbench holds the standby pin high, forces the controller into SLEEP once the pin has passed
the synchronizer, and drops the pin just after a clock edge, which is the latest the synchronizer can
take it. The WAKE register keeps its reset value, so a change of that value in the RTL reaches the
count without an edit here. With the reset value of 20, osc_en comes on the 3rd edge, the DAC is
released on the 23rd and the divider's reset request drops on the 24th.

The loop closes at the first comparison, or later if the pump or the oscillator has not woken by
then. From there model/loop.py's relock computes the settling to within 1 degree of the 2.4 GHz
clock (1.157 ps), worst over the signs of the release error and of the capacitor errors. The row
figure is the first part plus the settling.

| settling input | deck and figure |
|---|---|
| release error | benches/release.sp: the larger magnitude of release_early_ps and release_late_ps |
| C1 error | benches/precharge.sp: c1_error_mv, moved by the worst of five fixed mismatch seeds (below) |
| C2 error | benches/precharge.sp, edited to echo c2_error_mv: vctrl against the lock voltage over the same wake window |

The C2 error was an allowance of VDD/128, half a DAC step. C2 is the vctrl node itself, and
by the end of the precharge deck's wake window it has shared its charge with C1 through R1, so
the measured C2 error lies within 0.1 mV of C1's (-0.96 mV for both at tt).

### C1 error under mismatch

The precharge bench's mismatch row draws five fixed seeds at the slow corner, and each draw
costs about three minutes of CPU there. The model bench instead runs the precharge deck once
without mismatch, and moves its C1 and C2 errors by the shift of the comparator window's centre
that each seed gives. The precharge parks the DAC at the mean of the window's two edges, so a
centre moved by d moves C1 by -d. The wincmp deck, cut to its threshold loop with its third
level at the precharge deck's lock code, gives the centre in 6 to 9 s of CPU a seed at tt, so
the five seeds add about 35 s at each corner where the five precharge runs would add about
10 minutes. The DAC's own mismatch enters
only through the window's reference, which is the DAC's filtered output, so the code-to-code
error of the dither is not in the shift.

The header of each seed is the corner's own with MC_MM_SWITCH set to 1 and the seed in its
.option line, as signoff's samples are drawn. The seeds of one deck do not draw the same
devices as the same seeds of another deck, so the five shifts are the wincmp deck's own draws
and not those of the precharge bench's row. Relock binds at the slow corner only; the other
corners print the same count.

## Failure on the way: a shortened divider run

The first cut of the divider deck set its tstop parameter to 13 ns. In runs of the deck at tt
outside signoff (without its ngspice start-up file), ngspice stopped at the end of the run with
"Timestep too small" (time = tstop, step 5e-24 s) at 13, 14, 14.5 and 15 ns, with and without
the added feedback load, and ran through at 12 ns. The divider bench runs the deck to its own
24.5 ns at every corner. The bench keeps the deck's own end and stops the run with `stop when time > 13n` before
`run`, which ends on a breakpoint of the bench's own.

## Results

Model bench, `signoff sim signoff/odilc.toml model --corner C`, on the tree with these inputs.

| input | tt | slow |
|---|---|---|
| tank to I, I to feedback (divider deck) | 211 ps, 604 ps | 249 ps, 778 ps |
| reference to UP (pfd deck) | 441 ps | 604 ps |
| loop delay | 4.589 ns | 4.964 ns |
| release error, first compared feedback edge (release deck) | 380 ps, 6.428 ns | 259 ps, 6.618 ns |
| refbuf release (refbuf deck) | 305 ps | 428 ps |
| pump wake (cp deck), oscillator start-up | 109 ns, 35 ns | 151 ns, 39 ns |
| C1 and C2 error, nominal (precharge deck) | -0.96 mV | +0.57 mV |
| worst seed's window shift (wincmp deck), C1 and C2 error | +0.97 mV (seed 5), -1.93 mV | -0.72 mV (seed 1), +1.29 mV |
| loop closes after the wake request | 333 ns | 334 ns |
| settling after the loop closes | 1.393 us | 1.720 us |
| relock_us | 1.7267 | 2.0537 |

Against the allowances (loop delay 4.3 ns, C2 error VDD/128, relock counted from the end of
the 20-cycle wake wait at 267 ns) the tt run moved bw_mhz from 2.9206..2.9965 to 2.932..3.0086,
pm_deg from 59.022..59.626 to 58.834..59.434, relock_us from 1.6533 to 1.7267 and jitter_ps from
0.7706..0.8802 to 0.7718..0.8816. drift_margin_mv stayed at 202.47. At slow, bw_mhz moved from
2.8405..2.9021 to 2.8634..2.9261, pm_deg from 59.063..59.325 to 58.652..58.907, jitter_ps from
0.8879..0.9295 to 0.8915..0.9331 and relock_us from 1.9667 (0.267 us of wait and 1.700 us of
settling) to 2.0537. drift_margin_mv stayed at 114.41.

## Relock misses at slow when counted from the wake request

Counted from the wake request, relock at slow reads 2.0537 us against the row's 2.0 us. The
loop closes 67 ns later than the old count, which started the settling at the end of the wake
wait (267 ns) and left out the synchronizer (3 clock edges to osc_en), the two clock edges from
the end of the wait to the divider's release request, the wait for the reference edge and the
first feedback period. The pump is awake 191 ns after the request, so most of the 307 ns to the
DAC's release is the wake wait of 20 cycles. A wait matched to the pump wake (12 cycles, 160 ns,
for the 151 ns at slow) would take 107 ns off by the same count, about 1.95 us. That was not run.
