# odilc datasheet

odilc is a transmit-clock PLL for a 4.8 Gb/s half-rate serializer on SKY130. It multiplies
a 150 MHz reference by 32 in an NMOS cross-coupled LC oscillator at 4.8 GHz, and a CML
divide-by-2 delivers 2.4 GHz I, Ib, Q and Qb, driven rail to rail into the serializer.
The loop is a type-2 charge-pump loop of about 2.8 MHz bandwidth. A control logic block at
75 MHz picks one of 17 bands of a switched capacitor bank, trims the pump current against
the oscillator's gain, detects lock and reference loss, and handles standby, in which the
control voltage is held so that a wake skips both calibrations.

The macro runs from 1.8 V ±5 % over -40 to 125 °C. Every figure below names its source
(model, schematic or extracted), its corner and the run that made it. The runs are listed
in the README's results section; the ones named here are:

| run | what was run |
|---|---|
| 14 | `signoff sim signoff/odilc.toml` of the loop and model benches at tt, slow and fast with the pump's replica capacitor taken to out, an attempt that was not kept (design note loop-detector-gain) |
| 17 | `make standby` on the tree of commit 2448602 |
| 22 | CI of commit e098b03 (`bash .ci/run` in a clean clone, empty HOME), for the plots and the figures named here |
| 23 | the loop bench at tt on the first form of the settled start (README, runs) |
| 26 | the loop bench at slow and fast and the model bench at every corner with the pump's trim state in the model and the pump as drawn (README, runs) |
| 28 | CI of commit d55f762 (`bash .ci/run` in a clean clone, empty HOME), with the pump's replica follower, which made every figure of the oscillator, start-up, bias, loop, model, divider, spur, block, logic and flow benches below; odilc SIGNOFF FAIL for step_placed, then added to the pending list, besides the pending rows model_agreement and settle_drift, the bank SIGNOFF PASS |
| 29 | the loop bench at every corner with the settling runs' model started from each run's first measured error (README, runs) |
| 31 | CI of commit 44102a4 (`bash .ci/run` in a clean clone, empty HOME), with the control logic's restart guard, pump-code flag and ACQUIRE exit: every figure of runs 28 and 29 again but the logic's cases, slack, area and power, which this run made; odilc SIGNOFF OPEN (only the pending rows model_agreement, step_placed and settle_drift fail), the bank SIGNOFF PASS |

The corners are tt (tt, 1.8 V, 27 °C), slow (ss, 1.71 V,
125 °C, resistors and capacitors high) and fast (ff, 1.89 V, -40 °C, resistors and
capacitors low).

## Blocks

| block | function | source of its figures |
|---|---|---|
| vco, coil | cross-coupled nfet pair, pfet tail to the coil's centre tap, nfet varactors on vctrl, fixed MIM; the coil is a pi model (Q 10 to 12) | schematic |
| bank | sixteen equal units of two cap_mim_m3_1 and an nfet_01v8 switch with their drivers, thermometer coded | drawn in Magic, extracted (capacitance only) |
| cmldiv, cml2cmos | AC-coupled CML divide-by-2 for I and Q, CML to rail-to-rail buffers | schematic |
| tspc16, tspc8 | feedback divide-by-16 (reset two I cycles ahead), divide-by-8 for the logic's counter | schematic |
| refbuf | reference buffer, divide-by-2 for the logic clock, the dividers' release on a reference edge | schematic |
| pfd, cp | flip-flop detector with a reset delay, steering pump with a replica-biased dump buffer, a trim loop whose replica capacitor rides on a follower of the output, and a 4-bit current code | schematic |
| lpf | R1 (res_high_po), C1 and C2 (cap_mim_m3_1) | schematic |
| vrbias | pump current a x VDD / R_b, the oscillator's tail reference (Vgs over R, flat within 6 % over temperature), corner-stable currents for the rest | schematic |
| dac, wincmp | 6-bit R-2R DAC with a 1 us output filter and a park switch onto vctrl, window comparator at ±14 mV | schematic |
| odilc_ctrl | control logic, SystemVerilog, 75 MHz | RTL in Icarus, gate netlist of kit cells, routed by the kit's OpenROAD flow |

## Ports

| port | direction | function |
|---|---|---|
| vdd_osc | supply | oscillator and bank drivers, 1.8 V |
| vdd_div, vdd_buf | supply | CML divider; CML-to-CMOS buffers and their load |
| vdd_dig | supply | tspc16, tspc8, refbuf, pfd and the detector's input inverters |
| vdd_cp, vdd_bias, vdd_dac | supply | pump and filter; bias; DAC and window comparator |
| vss | ground | common ground |
| ref_in | in | 150 MHz reference, CMOS levels |
| i, ib, q, qb | out | 2.4 GHz quadrature clocks, rail to rail, each for one clkinv_4 input and 50 fF |
| clk_log | out | 75 MHz logic clock (reference / 2), to odilc_ctrl |
| div8 | out | feedback clock / 8 (18.75 MHz in lock), to odilc_ctrl |
| above, below | out | window comparator, to odilc_ctrl |
| band[15:0], pump[3:0], dac[5:0] | in | band, pump and DAC codes from odilc_ctrl |
| bias_en, osc_en, pump_en, cmp_en, park, hold, div_rst_req | in | enables and sequencing from odilc_ctrl |

odilc_ctrl is placed beside the analog macro and drives its control inputs. Its own ports
and the register block are:

| port | direction | function |
|---|---|---|
| clk, rst_n | in | clk_log, asynchronous reset (active low) |
| standby | in | standby request, synchronized |
| cfg_addr[3:0], cfg_wdata[15:0], cfg_we | in | register write port, sampled on clk |
| cfg_rdata[15:0] | out | read data of cfg_addr |
| lock, ref_lost, cal_done, cal_fail | out | status |

| address | register | contents | reset |
|---|---|---|---|
| 0 | CONTROL | enable, standby, recalibrate, band override, pump override | 0x0001 |
| 1 | BAND | band code (override value on write) | 8 |
| 2 | PUMP | pump code (override value on write) | 7 |
| 3 | DAC | DAC code of the previous clock, precharge position in sixteenths | 0x8020 |
| 4 | STATUS | lock, sticky loss of lock, ref_lost, cal_done, cal_fail, pump code at an end of its range, state | 0 |
| 5 | COUNT | last div8 count | 0 |
| 6 | KVCO | gain trim's count difference | 0 |
| 7 | PREDICT | lock position of the last trim, eighths of a DAC code | 256 |
| 8 | KCONST | pump constant for (8 + code) x KVCO | 3456 |
| 9, 10 | LOCK_LOW, LOCK_HIGH | accepted lock positions, eighths | 150, 325 |
| 11 | WINDOW | DAC codes of the lock window check | 0x2c11 |
| 12 | SPAN | eighths of a DAC code per band step | 80 |
| 13 | WAKE | logic cycles from osc_en to the DAC's release on wake | 12 |

The bit fields and the sequencer's states are described in the control logic's own
document (odilc_ctrl, Registers and States).

## Modes

**Cold start.** After reset the logic turns on bias and oscillator with the pump off and
parks vctrl on the DAC at code 32. A binary search over bands 0 to 16 counts div8 over
4096 logic cycles per band and keeps the band whose count is nearest 1024. The gain trim
then counts over 2^17 cycles at two DAC codes 8 apart, and the pump code is the one whose
(8 + code) times the count difference is nearest KCONST, which holds Icp x Kvco. The DAC
then parks vctrl at the predicted lock voltage for 3072 cycles, and the loop is closed:
DAC released, pump on, divider released on a reference edge. Calibration takes about
3.9 ms. A predicted lock voltage outside the accepted range sets cal_fail and leaves the
pump off.

**Lock.** Lock is declared after three windows of 2^14 logic cycles with a count of 4096
±1 and vctrl inside the comparator's window. The window is checked against the DAC, which
glides a sixteenth of a code every 16 logic cycles between the WINDOW register's two codes
(17 and 44 at reset), so that the comparator's inputs never see a step, and each half window
is read once the DAC has rested 1024 cycles on its code. Loss of lock is a count off by more than 4 or
vctrl outside the window; it clears lock and sets the sticky bit. A loop that does not lock
again within 12 windows, or whose vctrl sits outside the window for two windows in a row, as
after a drift of whole band steps, is calibrated again with the sticky bit kept; a second such
failure before lock sets cal_fail and turns the pump off. A pump code of 0 or 15 after the trim
sets a status bit: the oscillator's gain is then outside what the pump code can match. A
reference that stops for 8 div8 cycles clears lock and sets ref_lost.

**Standby.** From lock, a standby request starts a precharge search with the loop still
locked: the window comparator finds both edges of vctrl against the DAC's filtered output
in 14 steps, and the DAC is dithered to their mean in sixteenths of a code (123 us in all).
The logic then turns off the oscillator and the pump, holds the dividers in reset and parks
the DAC on vctrl at that position, so the DAC holds C1 and C2 for as long as standby lasts.
Bias, DAC, comparator and logic stay on. The CML-to-CMOS buffers follow osc_en: asleep, their
reference and tail carry no current, every internal node rests at a rail, and I and Q sit low
with IB and QB high. The logic's sequencer registers run on a clock gated off in SLEEP, and
only the dither, the register port, the synchronizers and the reference monitor stay clocked.

**Wake.** Releasing standby turns the oscillator and the pump on, waits WAKE logic cycles
(12 cycles by default, 160 ns at 4.80 GHz, which covers the pump's wake of at most 155 ns), releases the DAC and the dividers, and
returns to lock detection. Band, pump and precharge codes are kept, so neither calibration
runs.

**Recalibration.** Writing recalibrate (or a reference that returns after a loss) runs the
cold-start calibration again from the current state.

## Figures

Each row of the specification, with the corners at which it binds. "Extracted" means the
bank is the extraction of its drawn layout (capacitance only) and every other block a
schematic netlist with junction areas and estimated wire loads; "schematic" means schematic
blocks alone; "model" means the phase-domain model fitted to block simulations made in the
same run and corner.

### Oscillator and bank

| row | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| cover_low: lowest frequency the bands reach (GHz) | at most 4.70 | 4.441 | 4.268 | 4.577 | osc bench, extracted, run 28 |
| cover_high: highest frequency the bands reach (GHz) | at least 4.90 | 5.137 | 5.041 | 5.190 | osc bench, extracted, run 28 |
| band_overlap (% of a band step) | at least 30 | 273 | 217 | 325 | osc bench, extracted, run 28 |
| linearity (R-squared of frequency against code) | at least 0.99 | 0.9982 | 0.9979 | 0.9986 | osc bench, extracted, run 28 |
| switch_voltage (V, across an off switch) | at most 1.95 | 1.557 | 1.445 | 1.672 | osc bench, extracted, run 28 |
| osc_startup (ns) | at most 53 | 34.9 | 39.3 | 30.9 | start-up bench, extracted, run 28 |
| osc_startup, cold: ss at 1.71 and 1.89 V, ff at 1.89 V with the passives high, all -40 °C (ns) | at most 53 | | 42.7, 41.3 | 42.4 | start-up bench, extracted, run 28 |
| tail current (mA, code 8, 0.85 V) | | 3.455 | 3.074 | 3.912 | osc bench, extracted, run 28 |
| bias_vco_temp: ib_vco from -40 to 125 °C against 27 °C (%) | within ±6 | +4.19 | +3.75 | +5.26 | bias bench, schematic, run 28 |
| step_uniformity (% of the mean step) | at most 10 | 1.72 | 1.72 | 1.72 | bank bench, extracted, run 28 |

The slow corner is the hot end (125 °C). There the tail draws 3.07 mA from 1.71 V (5.3 mW) and
the free-running oscillator reads -114.7 dBc/Hz at 1 MHz from 4.80 GHz, against -115.1 dBc/Hz
at tt (model bench, run 28). The tail reference adds 25.9 uA to the bias cell's current at tt
(0.05 mW, from the bias bench's deck, design note osc-temp-drift).

### Loop

| row | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| bandwidth (MHz, at 4.70 / 4.80 / 4.90 GHz) | 2.1 to 3.9 | 2.93 / 3.00 / 2.93 | 2.91 / 2.91 / 2.84 | 2.90 / 2.96 / 2.89 | model with the pump's trim state, extracted, run 28 |
| phase_margin (deg, worst of the three) | at least 55 | 58.8 | 58.3 | 57.4 | model with the pump's trim state, extracted, run 28 |
| relock (us) | at most 2.0 at slow | 1.62 | 1.95 | 1.22 | model, extracted, run 28, counted from the wake request |
| temp_drift (mV of vctrl margin over -40 to 125 °C) | at least 25 | 202 | 114 | 209 | model, extracted, run 28, parked at DAC code 32 |
| jitter (ps rms, worst of the three frequencies) | at most 1.5 | 0.869 | 0.890 | 1.037 | model, extracted, run 28: an estimate from device noise |
| ref_spur (dBc, worst of 8 seeds) | at most -42 | -76.4 | -74.7 | -78.4 | spur bench, extracted, run 28 |
| lock_tt: spread of the phase error in lock (ps) | at most 1.16 | 0.341 | | | whole transistor deck from a settled start, extracted, run 28 |
| lock_frequency (GHz) | 4.7995 to 4.8005 | 4.79997 | | | whole transistor deck, extracted, run 28 |
| lock_settle: spread in lock after the step (ps) | at most 1.16 | 0.610 | 0.219 | 0.110 | settling run, extracted, run 28 |
| lock_count (tank cycles a feedback cycle) | 32 | 32 | 32 | 32 | transistor probe, extracted, run 28 |
| lock_sign (correction of the right sign) | 1 | 1 | 1 | 1 | transistor probe, extracted, run 28 |
| model_agreement (% on +30 ps, -30 ps and 1 MHz steps) | at most 20 | 1.9 whole deck; 16.4, 10.0 and 36.1 settling runs | 2.1, 2.5 and 4.7 | 6.5, 10.9 and 24.4 | loop bench against the model with the pump's trim state, extracted, run 29 (whole deck also run 28): **unmet** on the frequency step at tt and fast |
| power (mW) | at most 36 | 29.61 | | | whole transistor deck, extracted, and the logic's gate netlist of kit cells, run 32 (below) |

The project's own rows: the whole deck starts settled (C1 0.11 mV from vctrl's mean and the
tank 12.1 kHz from 4.8 GHz over the 20 ns before its step, rows start_settled_c1 and
start_settled_tank, run 28). step_placed (the achieved step within 3 ps of 30 ps) reads
3.18 ps and is unmet: the step is placed off the settling run's static error (+0.59 ps), while
the whole deck's own probe reads -0.92 ps, and the mean of its last ten cycles (-2.70 ps)
still holds about 1.7 ps of the loop's slow tail. settle_drift reads 1.43 ps in the whole
deck and 2.45, 1.28 and 0.27 ps in the settling runs at tt, slow and fast, unmet at tt and
slow. settle_step_placed reads 2.82, 1.67 and 1.58 ps and wake_quiet 0.510 mV at tt (at
most 3).

The pump's trim loop holds its replica node at the output by moving the source units' gate
line. Its replica capacitor now sits on a follower of the output, so that a move of vctrl
needs no replica current and the gate line stays put; with the capacitor to ground, as
before run 27, the trim added 1.66, 2.71 and 1.14 fC per mV of vctrl's move at tt, slow and
fast (cp_trim deck, schematic, run 26), a negative capacitance beside C2 that took the phase margin at slow to 38.7 degrees in
the model (run 26, design note loop-trim-state). The model carries the trim's measured
response at every corner (cp_trim deck), now -0.02, -0.05 and -0.01 fC/mV (schematic, run 28).

temp_drift is the least distance, over the three frequencies and both directions, from the
lock voltage at one temperature end, with the band found at the other, to the nearer edge of
the lock window. The band search parks vctrl at DAC code 32 (half the supply), and the window
is the narrower of the pump's 0.45 to 1.25 V and the logic's lock check between DAC codes 17
and 44 with the comparator's trip points (0.464 to 1.250 V at tt). The worst case at every
corner is a band found at 125 °C and run at -40 °C.

The random jitter is an estimate: ngspice has no periodic noise analysis and its devices
are silent in a transient, so the figure adds the .noise of the pump, R1, the divider and
detector edges, the oscillator (weighted by its impulse sensitivity function) and the tail
current (through the tank's sensitivity to it) through the model's transfers, with a stated
reference of -150 dBc/Hz. Each band is taken at its own code, lock voltage and pump code. At
4.90 GHz the pump gives 47 % at tt and 76 % at slow, and the tail reference and mirror
together 75 % at fast (run 28). doc/plots/phase_noise.png shows the sources at tt and
4.80 GHz from run 28's model bench.

### Dividers and outputs

| row | limit | tt | slow | fast | source, run |
|---|---|---|---|---|---|
| quadrature (deg, worst of 10 mismatch seeds) | at most 3 | 2.185 | 2.204 | 1.464 | divider bench, schematic, run 32 |
| duty_cycle (%, 10 seeds, four phases) | 48 to 52 | 49.21 to 49.81 | 50.64 to 51.40 | 48.49 to 48.91 | divider bench, schematic, run 28 |

### Control logic

| row | limit | figure | source, run |
|---|---|---|---|
| logic_bench: failures | 0 | 0 | cocotb bench, RTL in Icarus around the plant model, run 31 |
| logic_cases | at least 6 | 34 | same |
| logic_reset: unknown output bits | 0 | 0 | reset test in Icarus, run 31 |

| row | limit | figure | source, run |
|---|---|---|---|
| slack_slow_setup (ns) | at least 0 | 0.537 | routed logic, slow Liberty corner (ss, 1.60 V, 100 °C), 5 % derate, flow bench, run 31 |
| slack_slow_hold (ns) | at least 0 | 0.605 | same |
| slack_fast_setup (ns) | at least 0 | 6.519 | routed logic, fast Liberty corner (ff, 1.95 V, -40 °C), 5 % derate, run 31 |
| slack_fast_hold (ns) | at least 0 | 0.149 | same |
| derate (%) | at least 5 | 5.00 | the SDC as the flow wrote it, run 31 |
| route_violations | 0 | 0 | detailed route, run 31 |
| antenna_violations | 0 | 0 | final antenna check, run 31 |

The kit has no Liberty view at the specification's slow and fast corners (1.71 V, 125 °C and
1.89 V, -40 °C), so the flow times the nearest views beyond them.

The block benches' own rows (detector, pump, bias, filter, DAC, comparator, precharge,
release, tspc8 and refbuf), schematic blocks, were met at every corner where they bind in run 28, every one of them.

## Power

Supply power in lock at tt, from the loop bench's whole transistor deck (schematic blocks,
extracted bank), averaged over its last ten reference cycles, run 32. The control logic is
not in that deck: its figure is the flow's synthesized netlist of kit cells simulated in
lock at tt (benches/logic_power.py, which the loop bench runs and adds to its sum).

| supply | blocks | mW |
|---|---|---|
| vdd_osc | oscillator, bank drivers | 6.45 |
| vdd_div | CML divider | 6.83 |
| vdd_buf | the two CML-to-CMOS buffers and their 50 fF loads | 12.79 |
| vdd_dig | tspc16, tspc8, refbuf, pfd | 0.54 |
| vdd_cp | pump, with its replica follower | 0.71 |
| vdd_bias | vrbias, with the oscillator's tail reference | 0.56 |
| vdd_dac | DAC, window comparator | 0.09 |
| logic | odilc_ctrl, gate netlist on transistors | 1.65 |
| total | | 29.61, against at most 36 |

The buffers draw most. Their inverter chains were doubled to hold quadrature within 3
degrees at the slow corner, which added about 2.4 mW. The logic's 1.65 mW is mostly its
clock: about 600 of its flip-flops hold still in lock but are clocked at 75 MHz (design
note logic-power-transistors).

## Standby and wake

Standby power is read by the standby_power bench: the whole transistor core with the extracted
bank held as the logic holds it in SLEEP (bias and comparator on, oscillator, pump and dividers
off, the DAC parked on vctrl and dithered, the reference running), averaged over one dither
period, plus the control logic's gate netlist in SLEEP on transistors.

| figure | tt | slow | fast | source, run |
|---|---|---|---|---|
| standby power (mW, at most 3) | 1.57 | 1.31 | 1.94 | standby_power bench, extracted bank, run 32 |
| of which the core (mW) | 1.29 | 1.06 | 1.62 | same |
| of which the logic, sequencer clock gated (mW) | 0.29 | 0.25 | 0.32 | same |
| buffers' wake from osc_en (ns, at most 53) | 7.36 | 11.57 | 6.58 | bufwake bench, schematic, run 32 |
| relock (us) | 1.62 | 1.95 | 1.22 | model, extracted, run 32, counted from the wake request |

The standby run (`make standby`, doc/standby.md) puts the control logic's RTL in the loop
through d_cosim on Icarus. Its first segment runs the precharge search on the transistor DAC,
window comparator and filter with the loop locked, and its second runs sleep and wake on the
whole transistor core with the refbuf clocking the logic. The search segments of the runs on
the trees of 3c359dd (tt, fast) and 78f6de3 (slow, whose only change for this bench is the
divider latency's pairing after a racing release) gave:

| figure | tt | slow | fast |
|---|---|---|---|
| band, pump code | 7, 3 | 4, 3 | 10, 5 |
| precharge found (DAC codes) | 28.4375 | 28.3750 | 28.3750 |
| vctrl parked less vctrl locked (mV) | +0.12 | -0.46 | +0.39 |
| C1 parked less vctrl locked (mV) | +0.11 | -0.44 | +0.38 |
| search time (us, logic time) | 123.1 | 123.1 | 123.1 |

The wake segments of these runs were still running when this page was written; their relock,
if they finished, is in doc/standby.md beside the model's. Earlier wake runs do not check the
model's relock row: in the first (run 17) the DAC's output filter started at 0 V and pulled
vctrl down, and in the second (commit f9014c1) the bias started with the wake, so the tank was
not running at the divider's release (design note standby-wake-start). The deck now starts
both as the logic leaves them, and fails unless the tank runs before the release.

## Area

| part | area | source, run |
|---|---|---|
| bank, drawn in Magic | 18,417 um2 | the bank configuration's lvs, run 28 |
| odilc_ctrl, routed | 128,788 um2 (40 % full) | the flow bench's die, run 32 |

The rest of the macro is schematic and has no drawn area yet.

## Margins

A row's margin here is its distance from the limit as a share of the limit, or, for a
window, as a share of half the window; for linearity it is the share of 1 - R-squared. Rows
within 5 % of their limit at some corner, from the runs above:

| row | corner | figure | limit | margin | why it stays |
|---|---|---|---|---|---|
| cover_low | fast | 4.577 GHz | at most 4.70 | 2.6 % | The bank's range is set by its switched capacitance against the fixed tank. Both ends are tight: the fixed MIM is sized so that the bands reach as far past 4.90 GHz at slow as below 4.70 GHz at fast. Widening the range means a larger switched share of the tank, which lowers its Q at the top codes and the linearity of the band map, and the extracted bank's parasitics already took 17 % of the unit step (design note bank-extracted-range). |
| cover_high | slow | 5.041 GHz | at least 4.90 | 2.9 % | As cover_low: the two ends are balanced against each other. |
| relock | slow | 1.947 us | at most 2.0 | 2.7 % | Relock is counted from the wake request: the logic's 12-cycle wake wait (160 ns, against the pump's 148 ns wake at slow in run 28), the divider's release, the first comparison at 227 ns, then the loop's settling from the release error (259 ps) and the worst of five comparator draws on the precharge (1.29 mV), whose tail is set by R1 and C1. A wake wait matched to a faster pump wake (about 100 ns with small gate capacitors in the pump's source switches, tried in scratch decks, design note logic-wake-wait) would take about 53 ns more off; it would slow the pump's trim loop and has not been made. |
| phase_margin | fast | 57.4 deg | at least 55 | 4.4 % | The loop's zero 1/(R1 C1) sits highest at fast, where res_high_po and the MIM are both low (R1 C1 is 26 % below tt), while the crossover stays near 1.8 MHz, because Icp x R1 follows a resistor ratio. A larger C1 would lower the zero at every corner (about 1.5 degrees for 10 % more C1, by the loop's equations, not run) at the cost of MIM area. It has not been made. The model's loop delay is now measured by the model bench's own divider and detector decks (4.59 ns at tt and 4.96 ns at slow against the old 4.3 ns allowance), which lowers this margin by a few tenths of a degree. |
| pfd_dn_skew | slow | 4.82 ps | at most 5 | 3.6 % | The ratios of the final inverters were chosen for the least skew over tt, slow and fast together with the pump's gates as load (design note pfd-drive-skew): the dn pair reads 2.66 and 2.53 ps at tt and fast, and the up pair 4.48, 4.44 and 4.21 ps. A ratio that lowers the slow corner's dn skew raises it elsewhere, and pushing the crossings away from half supply costs skew. |
| lpf_r1 | slow | 14.50 kohm | 9 to 15 | 16 % of half the window, 3.4 % of the limit | R1 is res_high_po: 12.09 kohm at tt, 14.50 at slow (resistors high) and 10.09 at fast (low), so the kit's spread alone spans most of the window. Moving the nominal down by 4 % would even the two ends at about 7 %, and would move the loop's zero and bandwidth at every corner with it; it has not been made. |
| dac_code32 | slow | 0.855 V | 0.84 to 0.96 | 25 % of half the window, 1.8 % of the limit | The R-2R DAC is ratiometric to its supply, and the slow corner's supply is 1.71 V: code 32 is half of it. |
| dac_code63 | slow | 1.683 V | at least 1.65 | 2.0 % | As dac_code32: code 63 is 63/64 of the 1.71 V supply. |
| slack_slow_setup, slack_fast_hold | slow, fast | 0.624 ns, 0.154 ns | at least 0 | 4.7 % and 1.2 % of the 13.33 ns period | A slack's limit is zero, so its margin is taken against the clock period. The flow repairs setup and hold to 0.1 ns beyond zero at both corners, which covers the difference between its own timing and the final timing of each corner alone; the fast corner's hold slack is the flow's hold margin plus what the tree left. |

Rows near their limits that are not within 5 %: pfd_reset_delay at fast (159.8 ps, at
least 150), lpf_c2 at slow (1.699 pF, at most 1.8) and duty_cycle at fast (48.62 %, 31 % of
the ±2 % window). Quadrature left this list in run 32 (2.204 deg at slow), after the buffers' enable redrew every mismatch sample after them (design note standby-buffers-enable).

## Open rows

These rows are not met; signoff/pending holds each with its reason, and CI prints it.

| row | where | best figure | what is known |
|---|---|---|---|
| model_agreement | tt, fast | whole deck 1.9 % at tt; settling runs on +30 ps, -30 ps and 1 MHz steps 16.4, 10.0 and 36.1 % at tt, 2.1, 2.5 and 4.7 % at slow, 6.5, 10.9 and 24.4 % at fast (run 29) | The whole transistor deck follows the model. The settling runs, with a behavioural oscillator and divider, answer small errors with the feedback edge leading more weakly than the model at tt, and end about 1.9 ps below their probe's static error at fast. |
| settle_drift | tt, slow | 2.45 ps (settling run, tt), 1.43 ps (whole deck, tt), 1.28 ps (slow), 0.27 ps (fast, met), run 28 | The loop's own slow tail: the linear model of the tt loop itself reads about 1.7 ps by this measure 102 comparisons after a 30 ps step, so the row asks for runs that end well past it. |
| lock_check_charge | every corner | 4.49, 3.75 and 4.63 fC in the worst 1 us at tt, slow and fast (run 32) | The DAC's glide spreads the lock check's 72 to 84 fC, but not thinly enough; one side a window at half the rate meets the row in simulation and is not built yet (design note lock-check-charge). |

Five attempts at the loop's agreement are recorded: the detector's matched input inverters
(run 8), a settling run with the pump's trim held still, the pump's replica capacitor taken
to out (run 14, design note loop-detector-gain), the whole deck started settled (run 23,
design note loop-start-state), and the pump's trim state in the model with the replica
follower in the pump (runs 26 to 29, design note loop-trim-state), which brought the whole
deck within 1.9 % and the settling runs at slow within 4.7 %. What is left in the settling
runs is not explained, so these rows are not shown out of reach.

The project's own open items are listed there too: the whole deck's static error against
its probe, the standby run and the buffers' standby power, misses at the crossing corners
(ss at -40 °C and ff at 125 °C; among them the divider's duty cycle at ss, -40 °C), the
flow's CPU and CI's CPU.
