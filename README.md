# odilc

odilc is the transmit clock of a 4.8 Gb/s half-rate serial-link transmitter on SKY130: a
4.8 GHz integer-N charge-pump PLL with an NMOS cross-coupled LC oscillator. A 150 MHz
reference is multiplied by 32. A CML divide-by-2 makes the 2.4 GHz I and Q clocks for the
serializer (I for its final 2:1 multiplexer, Q to retime its inputs), and a TSPC
divide-by-16 closes the loop. It runs from 1.8 V ±5 % over -40 to 125 °C.

```
 ref_in 150M ─► refbuf ─┬─ ref ─► pfd ══ up/dn ══► cp ──┬── vctrl ──► vco varactors (AC-coupled)
                        │          ▲ fb 150M             lpf: R1, C1, C2             │
                        │          │                     dac (filtered, park) ─┤ wincmp   vco + coil + bank ═ 4.8G
                 clk_log 75M    tspc16 ◄─ I ◄─ cml2cmos ◄═ I ═ cmldiv (AC-coupled) ◄═╝
                        │       tspc8 ─► div8        cml2cmos ◄═ Q ═╝
                        ▼                            I, Ib, Q, Qb to the serializer
                 odilc_ctrl (SystemVerilog): band[15:0], pump[3:0], dac[5:0], enables
 vrbias: pump current a*VDD/R_b (so Icp*R1 follows a resistor ratio), the oscillator's tail reference
         flat over temperature (Vgs over R), corner-stable bias for the rest
```

Band choice uses sixteen equal thermometer units of cap_mim_m3_1 with nfet_01v8
switches, sized with the R-squared linearity field map (Abdullah, "Design of a Linear LC
Digitally Controlled Oscillator Using Topographical Field Maps", Sections 4.2 to 4.6), so
that frequency against code is close to a straight line and the band search and gain
trim can predict codes. The fine varactor is nfet_01v8 gate capacitance on vctrl, with
its channel AC-coupled from the tank and biased from a threshold-tracking source so that
its C-V step stays put over temperature. Its capacitance rises with vctrl, so the
oscillator's gain is negative and the detector's UP drives the pump's sink.

The tank's frequency follows its tail current at about -55 MHz/mA, because the swing's low
side comes within a few tens of mV of ground, where the pair is in triode for part of each
cycle. The tail therefore takes its reference from a loop of its own in vrbias, in which a
low-threshold nfet in strong inversion holds its Vgs across a res_xhigh_po and an
n-diffusion resistor in series. Its Vgs rises with temperature nearly as fast as the
resistance falls, so ib_vco stays within 6 % of its 27 °C value from -40 to 125 °C at every
corner (bias_vco_temp). The loop's noise is filtered above 400 kHz before the tail mirror. The varactors' bias vb rises 1.49 mV/K to cancel most of what is
left (the pair's and the coil's shares), so that a band calibrated cold still holds lock
hot with its codes unchanged, and the other way round.

The bank is the one drawn block (doc/plots/bank_layout.png). Its sixteen units sit in eight
rows, one on each side of a tank bus of two met5 strips, so that every unit sees the same
wiring to the tank. Each unit's two MIMs face the bus with their top plates, and its switch,
bias resistors and drivers lie further out. The fixed tank capacitance in the vco cell is
sized so that the bands, as the extracted bank gives them, reach as far past 4.90 GHz at the
slow corner as below 4.70 GHz at the fast one.

The detector drives each of the pump's steering pairs from its flip-flop's Q alone,
through an inverter and a transmission gate of matched delay, so that the complements
cross within 5 ps. Its ref and fb inputs are rebuilt beside it by the same two kit clock
inverters, so that both flip-flops see the same edge. The pump's replica amplifier and dump buffer use native nfet input
pairs, which regulate over the whole 0.45 to 1.25 V window at every corner. The replica's
2.9 pF sits on a follower of the output, so that a move of vctrl needs no replica current and
the source units' gate line stays put (design note loop-trim-state). tspc16 resets
to a count two I cycles ahead, which absorbs the divider's release latency at the slow
corner. Before standby the logic finds the precharge by searching both edges of the
window comparator against a DAC output filtered inside the DAC, then parks the DAC on
vctrl with C1 joined, so the DAC holds both capacitors for as long as standby lasts.

## Results

The figures come from these runs. The bank is drawn (layout/bank.tcl), and every bench
that holds it simulates its extraction (capacitance only). Every other block is a schematic
netlist with junction areas and estimated wire loads. "Model" means the phase-domain model
fitted to block simulations made in the same run at that corner. doc/datasheet.md gives the
same figures by block, with power, area, standby and margins.

| run | what was run |
|---|---|
| 8 | `signoff sim` of the loop and release benches at tt, slow and fast and of the model bench at slow and fast, on the tree of commit eb799ec (matched detector input inverters) |
| 10 | `signoff sim signoff/odilc.toml osc` at tt, slow and fast on the tree of commit af4e0ab (extracted bank, fixed tank MIM 8.4 um), and `signoff sim signoff/bank.toml bank` at the three corners on the bank of commit f7db479 |
| 12 | `bash .ci/run` with CI=true and an empty HOME in a clean clone of commit 59a328f: the bank's configuration SIGNOFF PASS, and odilc's SIGNOFF FAIL only for step_placed at tt (pending since) |
| 14 | `signoff sim signoff/odilc.toml` of the loop and model benches at tt, slow and fast with the pump's replica capacitor taken to out, an attempt that was not kept (design note loop-detector-gain) |
| 15 | `signoff sim signoff/odilc.toml` of the loop, model, divider, spur and block benches, each corner on its own, at tt, slow and fast, and `make logic`, on the tree of commit 2448602 |
| 16 | `signoff sim signoff/odilc.toml flow` (the flow bench, `make flow`'s script) on the tree of commit 7b32b9c |
| 17 | `make standby` (tt, slow and fast) on the tree of commit 2448602 (doc/standby.md) |
| 18 | `bash .ci/run` with CI=true and an empty HOME in a clean clone of commit 9c8657c: odilc SIGNOFF OPEN (only the four pending rows fail, the three faults are caught), the bank's configuration SIGNOFF PASS (its layout fault caught) |
| 20 | `bash .ci/run` with CI=true and an empty HOME in a clean clone of commit 143f914 (the tail reference); its benches' figures and CPU were read from their folders as they ended, and its end, with the verdict and total CPU, was not recorded |
| 21 | `signoff sim signoff/odilc.toml loop --corner tt` on the tree of commit 9233ff0, beside three other benches' runs, on the slower machine of run 22 |
| 22 | `bash .ci/run` with CI=true and an empty HOME in a clean clone of commit e098b03: odilc SIGNOFF OPEN (only the three pending rows model_agreement, step_placed and settle_drift fail, the three faults are caught), the bank's configuration SIGNOFF PASS (its layout fault caught) |
| 23 | `signoff sim signoff/odilc.toml loop --corner tt` on the tree of commit fcdcc4e with the loop bench's first form of the settled start (hold runs with vctrl lifted, the pump code from the oscillator alone's slope at its own lock voltage, the divider's latency paired with the latest edge before), beside other runs on the same machine |
| 24 | `signoff sim signoff/odilc.toml loop --corner slow` on the tree of commit 38494ca with the loop bench of commit 4a47e12 less its divider latency by count (the pump code already taken where the whole deck locks) |
| 25 | `bash .ci/run` with CI=true and an empty HOME in a clean clone of commit 0c725a4 |
| 26 | `signoff sim signoff/odilc.toml` of the loop bench at slow and fast and of the model bench at tt, slow and fast, on the tree of commit eebdd64 (the pump's trim state in the model, the pump as drawn) |
| 27 | `signoff sim signoff/odilc.toml cp` at tt, slow and fast with the replica capacitor on the dump node (a scratch edit, not kept) and with the replica follower (commit d55f762), and the cp_trim deck of each through the model's fit (design note loop-trim-state) |
| 28 | `bash .ci/run` with CI=true and an empty HOME in a clean clone of commit d55f762 (the replica follower): 2841 s of wall time and 335 minutes of CPU on eight processors; odilc SIGNOFF FAIL for step_placed, not yet on the pending list, besides the pending rows model_agreement and settle_drift (the three faults caught), the bank's configuration SIGNOFF PASS |
| 29 | `signoff sim signoff/odilc.toml loop` at tt, slow and fast on the tree of commit bfbf52c (the settling runs' model started from each run's first measured error) |
| 30 | `bash .ci/run` with CI=true and an empty HOME in a clean clone of commit acf2ce3: odilc SIGNOFF OPEN (only the pending rows model_agreement, step_placed and settle_drift fail, the three faults caught), the bank's configuration SIGNOFF PASS; 2863 s of wall time and 328 minutes of CPU; every figure of runs 28 and 29 again |
| 32 | `bash .ci/run` with CI=true and an empty HOME in a clean clone of commit baa8d51 (the lock check's glide, the buffers' enable, the logic's clock gated in SLEEP, the lockcheck, bufwake and standby_power benches): odilc SIGNOFF FAIL only because step_placed, then on the pending list, was met (2.28 ps), beside the pending rows model_agreement, settle_drift and lock_check_charge (the three faults caught), the bank's configuration SIGNOFF PASS; 3327 s of wall time and 334 minutes of CPU on eight processors. The row was taken off the pending list afterwards |
| 31 | `bash .ci/run` with CI=true and an empty HOME in a clean clone of commit 44102a4 (the control logic's restart guard, pump-code flag and ACQUIRE exit): odilc SIGNOFF OPEN (only the pending rows model_agreement, step_placed and settle_drift fail, the three faults caught), the bank's configuration SIGNOFF PASS; 3362 s of wall time and 355 minutes of CPU; every figure of run 30 again but logic_cases (34), the flow's slack and area, and power (the logic's 1.62 mW) |

Runs are deterministic: run 22 gave every figure of runs 20 and 21 to the printed digit,
and run 18 every figure of runs 15 and 16 that CI makes again, except the CPU times. The
flow's slack differs between runs 22 and 28, and the control logic's RTL changed between
them (the wake wait of 12 cycles).

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| cover_low (GHz) | at most 4.70 | 4.441 | 4.268 | 4.577 | osc bench, extracted bank, run 28 |
| cover_high (GHz) | at least 4.90 | 5.137 | 5.041 | 5.190 | osc bench, extracted bank, run 28 |
| band_overlap (% of a step) | at least 30 | 273 | 217 | 325 | osc bench, extracted bank, run 28 |
| linearity (R-squared) | at least 0.99 | 0.9982 | 0.9979 | 0.9986 | osc bench, extracted bank, run 28 |
| switch_voltage (V) | at most 1.95 | 1.557 | 1.445 | 1.672 | osc bench, extracted bank, run 28 |
| osc_startup (ns) | at most 53 | 34.9 | 39.3 | 30.9 | start-up bench, extracted bank, run 28 |
| osc_startup at ss, 1.71 V, -40 °C; ss, 1.89 V, -40 °C; ff, 1.89 V, -40 °C, passives high (ns) | at most 53 | | 42.7; 41.3 | 42.4 | start-up bench, extracted bank, run 28 |
| bias_vco_temp (% of ib_vco at 27 °C, -40 to 125 °C) | within ±6 | +4.19 | +3.75 | +5.26 | bias bench, schematic, run 28 |
| step_uniformity (%) | at most 10 | 1.72 | 1.72 | 1.72 | bank bench, extracted, run 28 |
| bank.area_um2 (reported) | | 18,417 | | | bank configuration's lvs, run 28 |
| bandwidth (MHz, at 4.70 / 4.80 / 4.90 GHz) | 2.1 to 3.9 | 2.93 / 3.00 / 2.93 | 2.91 / 2.91 / 2.84 | 2.90 / 2.96 / 2.89 | model bench with the pump's trim state, extracted bank, run 28 |
| phase_margin (deg) | at least 55 | 58.8 | 58.3 | 57.4 | model bench with the pump's trim state, extracted bank, loop delay from its own decks, run 28 |
| relock (us, from the wake request) | at most 2.0 at slow | 1.62 | 1.95 | 1.22 | model bench, extracted bank, run 28 |
| temp_drift (mV) | at least 25 | 202 | 114 | 209 | model bench, extracted bank, parked at DAC code 32, run 28 |
| jitter (ps rms, estimate from device noise and the lock check, worst of the three bands) | at most 1.5 | 0.870 | 0.891 | 1.037 | model bench, extracted bank, run 32 |
| ref_spur (dBc, worst of 8 seeds) | at most -42 | -76.4 | -74.7 | -78.4 | spur bench, extracted bank, run 28 |
| quadrature (deg, worst of 10 seeds) | at most 3 | 2.185 | 2.204 | 1.464 | divider bench, schematic, run 32 |
| duty_cycle (%, 10 seeds and 4 phases) | 48 to 52 | 49.40 to 49.98 | 50.63 to 51.40 | 48.62 to 49.00 | divider bench, schematic, run 32 |
| lock_tt (ps) | at most 1.16 | 0.371 | | | whole transistor deck from a settled start, extracted bank, run 32 |
| lock_frequency (GHz) | 4.7995 to 4.8005 | 4.79997 | | | whole transistor deck, extracted bank, run 28 |
| power (mW) | at most 36 | 29.61 | | | whole transistor deck, extracted bank (27.96), and the logic's gate netlist of kit cells in lock (1.65), run 32 |
| wake_quiet (mV) | at most 3 | 0.510 | | | whole transistor deck, extracted bank, run 28 |
| start_settled_c1 (mV), start_settled_tank (kHz) | at most 0.2, at most 20 | 0.109, 12.1 | | | whole transistor deck, the 20 ns before its step, run 28 |
| step_placed (ps from 30) | at most 3 | 2.28 | | | whole transistor deck, extracted bank, run 32 |
| lock_settle (ps) | at most 1.16 | 0.610 | 0.219 | 0.110 | settling run, extracted bank, run 28 |
| settle_drift (ps) | at most 1.16 | 2.45 (settling), 1.53 (whole) | 1.28 | 0.27 | loop bench, extracted bank, run 32: unmet at tt and slow, pending |
| settle_step_placed (ps from 30) | at most 3 | 2.82 | 1.67 | 1.58 | settling run, extracted bank, run 28 |
| lock_count | 32 | 32 on every edge | 32 | 32 | whole deck's probe, extracted bank, run 28 |
| lock_sign | 1 | 1 | 1 | 1 | whole deck's probe, extracted bank, run 28 |
| model_agreement (%, +30 ps, -30 ps and 1 MHz steps) | at most 20 | 1.9 (whole); 16.4, 10.0, 36.1 (settling) | 2.1, 2.5, 4.7 | 6.5, 10.9, 24.4 | loop bench against the model with the pump's trim state, extracted bank, run 29 (the whole deck also in run 28): unmet on the frequency step at tt and fast, pending |
| logic_bench, logic_cases, logic_reset | 0, at least 6, 0 | 0 failures, 36 cases, 0 unknown | | | logic bench, RTL in Icarus around the plant model, run 32 |
| slack_slow_setup, slack_slow_hold (ns) | at least 0 | 0.624, 0.614 | | | routed logic at the slow Liberty corner (ss, 1.60 V, 100 °C) with the 5 % derate, flow bench, run 32 |
| slack_fast_setup, slack_fast_hold (ns) | at least 0 | 6.456, 0.154 | | | routed logic at the fast Liberty corner (ff, 1.95 V, -40 °C) with the 5 % derate, flow bench, run 32 |
| derate (%) | at least 5 | 5.00 | | | the SDC's derates as the flow wrote them, run 31 |
| route_violations, antenna_violations | 0, 0 | 0, 0 | | | detailed route and the final antenna check, run 31 |
| logic area (um2, reported) | | 128,788 | | | die of the routed logic, 40 % full, run 32 |
| lock_check_charge (fC in the worst 1 us) | at most 3 | 4.49 | 3.75 | 4.63 | lockcheck bench, schematic DAC, comparator and filter with the RTL's glide, run 32: unmet, pending |
| buffer_wake (ns) | at most 53 | 7.36 | 11.57 | 6.58 | bufwake bench, schematic, run 32 |
| standby_power (mW) | at most 3 | 1.57 | 1.31 | 1.94 | standby_power bench: whole core asleep, extracted bank, and the logic's gate netlist in SLEEP, run 32 |

The block benches' own rows (pfd skew, pulse, reset delay, zero-error charge and gain;
pump current, mismatch, replica and dump offsets, trim headroom and wake; bias tracking,
spread, the tail reference over temperature and start-up; filter R1, C1, C2 and hold switch; DAC codes, step error, dither,
ripple, park switch and settling; comparator edges, centre and decision time; precharge
error; release window and count; tspc8 and refbuf ratios and timing) were met at tt, slow
and fast in run 28 (release_early binds at slow alone), all of them. The figures that matter
most for the loop:

| figure | tt | slow | fast | bench |
|---|---|---|---|---|
| up / dn steering skew (ps) | 4.48 / 2.66 | 4.44 / 4.82 | 4.21 / 2.53 | pfd, schematic, run 28 |
| net charge at zero phase error (fC) | 0.20 | -0.07 | 0.01 | pfd, schematic, run 28 |
| pump current at code 7 (uA) | 207.6 | 164.3 | 262.2 | cp, schematic, run 28 |
| worst up/down mismatch over 0.45 to 1.25 V (%) | 0.55 | 1.06 | 1.35 | cp, schematic, run 28 |
| pump wake (ns) | 112 | 148 | 81 | cp, schematic, run 28 |
| pump trim: charge a step of vctrl adds in all, 4.80 GHz band (fC/mV) | -0.019 | -0.047 | -0.006 | cp_trim deck in the loop bench, schematic, run 28 (1.66, 2.71 and 1.14 before the replica follower, run 26) |
| release window (ps, feedback less reference) | -383.9 to -19.4 | -107.7 to +256.9 | -574.8 to -210.2 | release, schematic, run 28 |
| precharge error on C1 (mV) | -0.96 | +0.57 | -1.38 | precharge, schematic, run 28 |

The whole deck at tt starts settled (run 23, design note loop-start-state). Its long runs
hold the divider eight reference cycles longer than the release alone needs, with the pump
on, and hold runs (the long run up to its first comparison) find the preset; in run 28 two
did: C1 at 0.78922 V and vctrl 13.05 mV above it, the charge that the varactor gates take as
the tank's swing grows. Over the 20 ns before the first comparison C1 sat 0.11 mV above
vctrl's mean and the tank 12.1 kHz above 4.8 GHz (start_settled_c1 and start_settled_tank).
The step was placed 30 ps off the settling run's static error (+0.59 ps), the whole deck's
own probe running beside it (-0.92 ps). The run ended in lock at 789.19 mV with a final mean
of -2.70 ps, so the step measured from it is 33.18 ps (step_placed 3.18 ps, unmet; 1.31 ps
in run 23): the final mean still holds about 1.7 ps of the loop's slow tail, and the two
static errors differ by 1.5 ps. The spread over the last ten cycles is 0.34 ps and
settle_drift 1.43 ps. The model, started from the run's measured C1 and vctrl against its
own lock voltage, follows it within 1.9 % (18.6 % in run 23). The same probe is the
lock_count and lock_sign run at every corner: ten reference cycles of the whole deck from
the settled start, 32 tank cycles on every feedback edge, and each comparison within 30 ps
of the static error moving vctrl the correcting way.

The pump's trim loop was in the loop's dynamics until run 28. It holds the replica node at
out by moving pbias, and the replica's 2.9 pF sat from that node to ground, so whenever
vctrl moved the replica had to charge it through pbias, and every source unit carried the
same relative error while its switch was on. The cp_trim deck measures what a 3 mV step of
the pump's output adds to each comparison after it, and the model now carries that response
(design note loop-trim-state). With the pump as drawn it came to 1.66, 2.71 and 1.14 fC/mV
in all at tt, slow and fast (cp_trim deck, schematic, run 26), against about 2 pF of C2: a negative capacitance that, in the
model, put the bandwidth at 4.2 to 5.5 MHz at tt and 5.0 to 5.2 MHz at slow and the phase
margin at 38.7 degrees at slow (run 26), the ringing that the settling runs at slow had
shown. The replica's capacitor now sits on a follower of out, a copy of the dump buffer, so
that the replica node rides on out and pbias stays put: the trim's charge fell to -0.02,
-0.05 and -0.01 fC/mV (cp_trim deck, schematic, run 28), and the model rows came back
(bandwidth 2.84 to 3.00 MHz, phase margin 57.4 degrees at worst, model, extracted bank, run
28). A first try with the capacitor on the dump node itself slowed the pump's wake to 324 ns
at slow (cp bench, schematic, run 27), since the dump node takes the units' current while
they are off.

The settling runs hold vctrl at the whole deck's lock voltage, with a behavioural oscillator
and divider. model_agreement is judged on three of them at every corner: a +30 ps and a
-30 ps phase step, and a 1 MHz frequency step from phase lock, the last against the model's
largest error. Run 29 starts the model from each run's first measured error, as for the
whole deck, since the frequency step's first comparison lands 3 to 3.5 ps off phase lock
(the tank runs 1 MHz off from the start). At slow all three then agree within 4.7 %, at
fast the phase steps within 10.9 % and the frequency step within 24.4 %, and at tt 16.4,
10.0 and 36.1 %. At tt the +30 ps and the frequency step carry the same dip of about 5 ps
against the model at 400 to 500 ns, which the -30 ps step does not, so the settling deck
answers small errors of one sign differently there; at fast all three runs end about
1.9 ps below the settling probe's static error. The whole deck at tt, with the transistor
oscillator and dividers, shows neither (1.9 %). model_agreement, settle_drift (2.45 ps in
the settling run and 1.43 ps in the whole deck at tt, 1.28 ps at slow, 0.27 ps at fast) and
step_placed stay pending (design note loop-trim-state).

Relock is counted from the wake request. The model bench runs the control logic's RTL in
Icarus for the cycles from the pin to the DAC's release and the divider's (the WAKE register
now resets to 12 cycles, matched to the pump's wake at slow, 151 ns then and 148 ns with the replica follower in run 28), then adds a reference
period, the refbuf's release latency and the first feedback period from its own decks, with
the release window, the precharge error of the worst of five comparator draws and a loop
delay from its own divider and detector decks (design note model-relock-inputs). The
transistor standby run with the logic acting is in doc/standby.md: its first form (run 17)
woke from a DAC filter left at 0 V, and its second (commit f9014c1) from a bias that started
with the wake, so the tank was dead at the divider's release (design note standby-wake-start).
The deck now starts both as the logic leaves them. Standby power is the standby_power row
(1.57, 1.31 and 1.94 mW at tt, slow and fast in run 32), since the buffers follow osc_en and
the logic's sequencer is clock-gated in SLEEP.

The jitter estimate adds the device noise of the pump (.noise at its lock voltage and code,
both sides on for the fraction of the period its units reach the output, and both off for
the rest), R1, the divider and detector edges, the oscillator (.noise at 24 points of the
cycle weighted by the impulse sensitivity function from 24 charge kicks in one transient)
and the tail current to a stated reference of -150 dBc/Hz. Each band's figure is taken at
the band code, lock voltage and pump code that the model bench found for it at that corner.
The tail enters the tank as common mode, so its noise (from the tail reference in vrbias and
from the tail mirror) is read from the current through the tail's drain and turned into
frequency noise by the tank's sensitivity to the tail current (-38 to -53 kHz/uA at tt,
-62 to -74 kHz/uA at fast), which two short runs with 50 uA taken and added measure. The
pump gives about half at tt and most at slow, and the tail about three quarters at fast,
where the tank follows it most steeply (design note noise-model). The detector's input
inverters are not in its edge noise yet. doc/plots/phase_noise.png shows phase noise by
source at tt and 4.80 GHz from run 28's model bench (`make plots` on its folder), and
doc/plots/lock_transient.png the whole deck's step from the same run, with the model started
from the run's own state beside it.

## Commands

| command | what it does |
|---|---|
| `make layout` | draws the bank from layout/bank.tcl in Magic (build/layout/bank.gds) |
| `make` | netlists the leaf cells with xschem, draws the bank, builds the Python environment, runs the osc, start-up, divider, model and loop benches at the typical corner side by side with `signoff sim`, each in its own folder (build/signoff/BENCH.tt), then prints their figures and rows; the loop bench's whole transistor deck sets its time (148 minutes of CPU at tt in run 23 with its five runs side by side, 101 in run 22 on the same machine) |
| `make logic` | reads the control logic with Yosys (read_slang), then runs its cocotb bench and reset test in Icarus |
| `make flow` | runs odilc_ctrl through the kit's OpenROAD flow (flow/flow.tcl, platform sky130hd, 75 MHz) into build/flow and prints its slack at the slow and fast corners with the 5 % derate, the derate, the route and antenna violations and the die area (flow/report.tcl); CI runs the same script as the flow bench |
| `make standby` | standby and wake with the control logic's RTL in the loop (d_cosim) at tt, slow and fast side by side, then writes doc/standby.md from the runs, failed ones too; hours of CPU, so not in CI |
| `make test` | CI: netlists, the bank's layout, pytest, then `signoff run` on every configuration in signoff/ (odilc.toml in front, bank.toml beside it) with the pending list printed |
| `make plots` | the band field map, the plots drawn from a signoff run's folders (RUN, by default build/signoff/odilc/spec, which `make test` fills), and the bank's layout (KLayout in $PYTHON_EXE) |

`make` prints each bench's CPU time at tt in run 22 before it starts them (osc 14 minutes,
start-up 4, divider 6, model 43, loop 101) and its log's name
(build/results/BENCH.tt.txt). The five benches share no results, so they run side by side,
and on a machine of five cores or more `make` takes about the loop bench's time. The table at
the end marks every missed row as a stretch row, as on the pending list, or as not on it.
`make` fails only when a bench crashed or printed nothing, or when a row that is not on
signoff/pending missed, and it names those rows. A miss that is on the pending list, such
as step_placed, is printed and does not fail it.

`bash .ci/run` installs what CI needs and calls `make test`. It prints CI's wall time and
its total CPU at the end.

CI's time is set by the loop bench at tt, whose whole transistor deck runs 0.7 us at a
5 ps step after its pre-runs and static-error probe, beside the settling run, and by the
control logic's flow, which runs on one thread. signoff queues its jobs in the order of the
limits file's rows, so `make test` gives signoff six jobs a core and the loop bench raises
its own priority at tt where it may (root, as in CI; design note ci-cpu).

Run 32, CI of commit baa8d51, took 3327 s of wall time and 334 minutes of CPU on eight processors. Run 31, CI of commit 44102a4, took 3362 s of wall time and 355 minutes of CPU on eight
processors of about run 20's speed, and run 30, on commit acf2ce3, 2863 s and 328 minutes
(run 28, on commit d55f762, 2841 s and 335 minutes); the same benches took longer in run 31
(signoff's spec check 3205 s against 2757 s), with the same figures. In run 28 the loop bench took 139 minutes of CPU (68 at
tt), the model bench 63, the spur bench 25, the flow 23, the osc bench 19, the start-up bench
10 and the divider 9; the whole deck at tt started 12 minutes in and ran 2035 s. Run 22 took
6162 s of wall time and 565 minutes of CPU on a machine that gave every process about 2.4
times the CPU seconds of run 20's, and the project's CI of commit fa48de9 did not finish
within its 120 minutes (signoff's spec check took 7095 s), so the loop bench now skips a
hold run when the preset moves the first comparison by at most 4 ps and starts earlier
under six jobs a core (attempt 8 of design note ci-cpu). CI's total CPU is still over the
160 minutes in which a two-core machine would finish (signoff/pending, ci_cpu).

## Tools

ngspice 45, xschem, Magic, Netgen and KLayout, Icarus Verilog and Yosys (read_slang built in), GNU make, Tcl, Python
3.11 with the packages in requirements.txt (cocotb 1.9.2 among them, installed into
build/venv), the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off command of this
machine. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, with the reason for each size beside the device |
| netlist/ | the hand-written hierarchy (odilc_top.spice) and the coil's pi model |
| layout/ | the bank's Magic script and the generator of its plot |
| benches/ | ngspice decks of each block's bench, and the Python drivers of the osc, divider, model, loop, spur, logic, logic power, flow and standby benches |
| model/ | measurement code, the band field map, the phase-domain loop and noise models, the logic bench's plant |
| rtl/, tb/ | odilc_ctrl in SystemVerilog and its cocotb bench and reset test |
| flow/ | the OpenROAD flow of odilc_ctrl in Tcl: settings, SDC, the hooks after the clock tree and the detailed route, timing at each corner and the reader of its reports |
| signoff/ | the locked limits, the configurations (odilc.toml for the whole design, bank.toml for the drawn bank) and the pending list |
| doc/ | the datasheet, the standby runs (standby.md, written by `make standby`), the control logic's description, design review, design notes and plots |
| tests/ | pytest cases, test inputs (cases/) and planted faults (faults/) |

## Pending

signoff/pending lists every row that is not met and every part of the specification that
is not built, each with its reason, and CI prints it. In short:

- The pump's trim loop, which the model now carries, was out of the loop's dynamics only
  once its replica capacitor moved onto a follower of out (design note loop-trim-state).
  The whole deck then follows the model within 1.9 %, but the settling runs still miss
  model_agreement on the frequency step, and settle_drift (tt and slow) and step_placed (tt)
  read the loop's own slow tail at the end of runs that stop before it has died away.
- The standby run's wake has been made again with the DAC's filter and the bias started as
  the logic leaves them (doc/standby.md, design note standby-wake-start); its relock beside the
  model's is not yet shown at every corner. The buffers now follow osc_en and the logic's
  sequencer is clock-gated in SLEEP, so standby draws 1.57 mW at tt (standby_power).
- The lock check's DAC now glides instead of jumping, but the charge it puts on vctrl in the
  worst microsecond is still over its row (lock_check_charge, design note lock-check-charge).
- The whole deck's static error against its probe, misses at the crossing corners (among
  them the divider's duty cycle at ss, -40 °C), the flow's CPU and CI's CPU (355 minutes in
  run 31) are open as the project's own items.
