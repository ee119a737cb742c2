# odilc

odilc is the transmit clock of a 4.8 Gb/s half-rate serial-link transmitter on SKY130: a
4.8 GHz integer-N charge-pump PLL with an NMOS cross-coupled LC oscillator. A 150 MHz
reference is multiplied by 32. A CML divide-by-2 makes the 2.4 GHz I and Q clocks for the
serializer (I for its final 2:1 multiplexer, Q to retime its inputs), and a TSPC
divide-by-16 closes the loop. It runs from 1.8 V ±5 % over -40 to 125 °C.

```
 ref_in 150M ─► refbuf ─┬─ ref ─► pfd ══ up/dn ══► cp ──┬── vctrl ──► vco varactors
                        │          ▲ fb 150M             lpf: R1, C1 (hold), C2      │
                        │          │                     dac (park) ─┤ wincmp        vco + coil + bank ═ 4.8G
                 clk_log 75M    tspc16 ◄─ I ◄─ cml2cmos ◄═ I ═ cmldiv (AC-coupled) ◄═╝
                        │       tspc8 ─► div8        cml2cmos ◄═ Q ═╝
                        ▼                            I, Ib, Q, Qb to the serializer
                 control logic: band[15:0], pump[3:0], dac[5:0], enables (not written yet)
 vrbias: pump current a*VDD/R_b (so Icp*R1 follows a resistor ratio), corner-stable bias for the rest
```

Band choice uses sixteen equal thermometer units of cap_mim_m3_1 with nfet_01v8
switches, sized with the R-squared linearity field map (Abdullah, "Design of a Linear LC
Digitally Controlled Oscillator Using Topographical Field Maps", Sections 4.2 to 4.6), so
that frequency against code is close to a straight line and the band search and gain
trim can predict codes. The fine varactor is nfet_01v8 gate capacitance on vctrl. Its
capacitance rises with vctrl, so the oscillator's gain is negative and the detector's UP
drives the pump's sink.

## Results

Every figure below comes from the CI run of `signoff run signoff/odilc.toml` on
2026-12-20, in a clean clone of commit 1f66f2d (run 2). All are on schematic netlists with junction areas and estimated wire loads.
Nothing is extracted yet. "Model" means the phase-domain model fitted to block
simulations made in the same run at that corner.

| row | limit | tt | slow | fast | source |
|---|---|---|---|---|---|
| cover_low (GHz) | at most 4.70 | 4.438 | 4.243 | 4.620 | osc bench, schematic bank |
| cover_high (GHz) | at least 4.90 | 5.198 | 5.056 | 5.311 | osc bench, schematic bank |
| band_overlap (% of a step) | at least 30 | 223 | 202 | 250 | osc bench, schematic bank |
| linearity (R-squared) | at least 0.99 | 0.9979 | 0.9973 | 0.9983 | osc bench, schematic bank |
| switch_voltage (V) | at most 1.95 | 1.611 | 1.515 | 1.696 | osc bench, schematic bank |
| bandwidth (MHz, at 4.70 / 4.80 / 4.90 GHz) | 2.1 to 3.9 | 2.75 / 2.80 / 2.72 | 2.92 / 2.83 / 2.88 | 2.94 / 2.87 / 2.95 | model bench |
| phase_margin (deg) | at least 55 | 62.4 | 62.1 | 60.9 | model bench |
| relock (us) | at most 2.0 at slow | 1.41 | 1.85 | 1.03 | model bench (linear estimate) |
| temp_drift (mV) | at least 25 | -306 | -468 | -101 | model bench: unmet, pending |
| quadrature (deg, worst of 10 seeds) | at most 3 | 2.944 | 2.942 | 2.119 | divider bench, schematic |
| duty_cycle (%, range over 10 seeds and 4 phases) | 48 to 52 | 49.08 to 50.15 | 50.22 to 51.61 | 48.24 to 49.06 | divider bench, schematic |
| lock_tt (ps) | at most 1.16 | 0.346 | | | loop bench, whole transistor deck |
| lock_frequency (GHz) | 4.7995 to 4.8005 | 4.800027 | | | loop bench, whole transistor deck |
| power (mW) | at most 36 | 24.70 | | | loop bench, whole transistor deck |
| wake_quiet (mV) | at most 3 | 0.558, from run 2's waveforms re-measured with 1 ns averages (see below) | | | loop bench, whole transistor deck |
| model_agreement (%) | at most 20 | 66.7 (slow and fast not built) | | | loop bench against the model |

Oscillator details from the same osc runs (tt / slow / fast): centre tap 0.521 / 0.522 /
0.527 V, differential peak swing 0.99 / 0.86 / 1.08 V at code 8 and 0.85 V, tail current
3.49 / 3.50 / 3.50 mA, start-up margin (gm/2 over the tank's loss at code 16) 3.84 / 2.61
/ 5.15, varactor span 3.25 / 3.04 / 3.51 unit steps, gain at code 8 over the window -165 /
-165 / -160 MHz/V. 4.80 GHz sits at code 8 and 0.862 V at tt with the bench's ideal bias.

The loop bench ran the whole transistor deck at tt for 1 us from band 8, a pump code
chosen from the Kvco that its pre-runs measured, and a preset vctrl, with the reference
stepped so that the first comparison was 25.04 ps late. It locked at 4.800027 GHz, and
the phase error's spread over the last ten reference cycles was 0.346 ps
(doc/plots/lock_transient.png). The loop's static phase error is 39 ps, so the start was
about 14 ps from its own lock point. The transistor loop overshoots about 11 ps past its
final value where the model overshoots about 2 ps, which is why model_agreement reads
66.7 % at tt. The divider's release came 897 ps off the
reference edge before the step was applied, which the preset count of DR-2 does not absorb yet.
Supply power in lock by block: oscillator and bank 6.29 mW, CML divider
6.85 mW, both output buffers with the serializer load 10.07 mW, TSPC dividers,
refbuf and PFD 0.44 mW, pump 0.44 mW, bias 0.52 mW, DAC and comparator
0.09 mW, 24.70 mW in all. The control logic is not in the deck (its budget is
0.5 mW). The bench took 5130 s of CPU on one thread for its pre-runs and the 1 us run.

Run 2's bench printed wake_step_mv = 8.73 because it compared two instantaneous samples of
vctrl, which carries 17 mV peak to peak of tank ripple through the varactors. The bench now
compares 1 ns averages, and the same run's waveforms give 0.558 mV that way
(doc/notes/loop-wake-measure.md).

An earlier run of the same bench, before tspc8 had its input buffer, locked too but read
4.13 ps, because the feedback edge alternated by 3.9 ps on every other cycle
(doc/notes/loop-feedback-alternation.md).

The band's fixed capacitance and unit step come from model/band.py: 0.781 pF and 17.8 fF
for L = 1.2 nH, giving a closed-form R-squared of 0.9964 over the typical span of 4.45 to
5.20 GHz (doc/plots/band_field_map.png). doc/plots/tuning_curves.png and
doc/plots/lock_transient.png are drawn from the same run by benches/plot_results.py.

## Commands

| command | what it does |
|---|---|
| `make` | netlists the leaf cells with xschem, builds the Python environment, runs the osc, divider, model and loop benches at the typical corner with `signoff sim` and prints their figures and rows |
| `make test` | CI: netlists, pytest, then `signoff run` on every configuration in signoff/ with the pending list printed |

`bash .ci/run` installs what CI needs and calls `make test`. The whole-loop transistor run
at tt dominates both commands (see the loop row of the table for its CPU time).

## Tools

ngspice 45, xschem, GNU make, Tcl, Python 3.11 with the packages in requirements.txt
(installed into build/venv), the SKY130 PDK under $PDK_ROOT, and `signoff`, the sign-off
command of this machine. Only a last line of SIGNOFF PASS from `signoff run` is signed
off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells, one block a file, with the reason for each size beside the device |
| netlist/ | the hand-written hierarchy (odilc_top.spice) and the coil's pi model |
| benches/ | ngspice decks and their Python drivers; benches/blocks/ holds the block benches |
| model/ | measurement code, the band field map and the phase-domain loop model |
| signoff/ | the locked limits, the configuration and the pending list |
| doc/ | design review, design notes and plots |
| tests/ | pytest cases for the measurement code and the model |

## Pending

signoff/pending lists every row that is not met and every part of the specification that
is not built, each with its reason, and CI prints it. In short:

- temp_drift is unmet at every corner. The tank moves about 60 MHz (1.4 unit steps)
  from -40 to 125 °C at a fixed code and vctrl, against the 7 MHz plus 0.2 V of varactor
  slide that the plan allowed.
- The control logic (odilc_ctrl), its bench, its reset test and its flow are not written,
  so the logic and flow rows are open, and so is the standby sequence that keeps C1 on
  the parked DAC.
- The bank is not drawn yet, so the oscillator rows are judged on the schematic bank and
  nothing is extracted.
- The jitter estimate (noise model), the spur bench, the settling run with behavioural
  oscillator and dividers, and the ten-cycle transistor runs at every corner are not
  built. The loop bench compares the model with the transistors at tt only.
- The divider's release latency (0.54 to 0.91 ns late at tt) is not yet absorbed by a
  preset count, the four planted faults are not written, the blocks have not been run at
  the crossings of the corners, and there is no datasheet yet.
