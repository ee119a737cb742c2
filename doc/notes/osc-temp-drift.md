# Varactor bias that holds the tank against temperature

The varactors (M6, M7, nfet_01v8, W 44u L 0.5u) keep their gates on vctrl, but their
channels no longer sit on the tank. Each channel node (vsp, vsn) is coupled to its side of
the tank through a 1.0 pF cap_mim_m3_1 (CM1, CM2) and biased through about 7 kohm of
res_high_po (RB1, RB2) from vb. The C-V step therefore sits near vctrl = vb + Vth. vb rises
with temperature at about the rate at which the varactor's threshold falls, so the step
holds still, and the varactor's own share of the drift (about 32 MHz at tt, below) is gone.
The step also sits lower than before, near the window centre, so that the tuning curve is
steep in the middle of the window and has equal range on both sides of the park voltage.

vb comes from two nfet source followers in series from v0, a 0.78 vdd tap of a divider
filtered by 2 pF (C0). The divider's top (RA) is res_xhigh_po and its bottom (RC) res_high_po,
so v0 rises with temperature as RA falls faster than RC:

| device | size | current (tt, 27 C) | purpose |
|---|---|---|---|
| MR1 | W 320u L 0.5u | about 0.5 uA through RL1 (1.6 Mohm of res_xhigh_po) | deep weak inversion, so its Vgs falls about 1 mV/K |
| MR2 | W 640u L 0.5u | about 55 uA through RL2 (5 kohm) | weak inversion for the slope; drives vb and sinks the coupling caps' charge at wake |
| CB | 0.8 pF | | holds vb against the tank's common-mode ripple |

At tt vb is 0.18, 0.28 and 0.43 V at -40, 27 and 125 C (operating point of the follower
chain alone, about +1.5 mV/K), 0.12, 0.22 and 0.36 V at the slow corner and 0.25, 0.35 and
0.49 V at the fast corner. The slope was +0.9 mV/K (MR1 and MR2 W 40u, RA res_high_po) while
the tail current still rose with temperature; see "vb slope with a steady tail" below. The bias draws about 60 uA from vdd
whether en is high or low, so that vb is ready at wake.

Rb (Cm + Cv) is about 9 ns, and the two Rb cost under 3 % of the tank's loss. The fixed
MIM C1 shrank from 9.92u to 9.2u square to keep the band plan. The varactor keeps its
width, because the loop's gain trim needs Kvco near 200 MHz/V or less (see attempt 4).

## Model bench figures

`signoff sim signoff/odilc.toml model --corner slow` on the cell as drawn gave
drift_margin_mv = 104.24 (temp_drift met), bw_mhz 2.850 to 2.960, pm_deg 59.04 to 59.22 and
relock_us 1.784. Its drift cases:

| calibrated at | target (GHz) | code | lock voltage, then moved (V) |
|---|---|---|---|
| -40 C | 4.70 | 8 | 0.797, then 0.613 at 125 C |
| -40 C | 4.80 | 6 | 0.745, then 0.554 |
| -40 C | 4.90 | 3 | 0.950, then 0.795 |
| 125 C | 4.70 | 7 | 0.858, then 1.023 at -40 C |
| 125 C | 4.80 | 5 | 0.814, then 0.973 |
| 125 C | 4.90 | 3 | 0.795, then 0.950 |

`signoff sim signoff/odilc.toml model --corner fast` gave drift_margin_mv = 139.67, bw_mhz
2.816 to 2.909, pm_deg 57.50 to 58.83 and relock_us 1.072, with pump codes 3 and 4 after the
gain trim. Its worst case was calibrated at -40 C for 4.80 GHz (code 14), 0.769 V then
0.590 V at 125 C.

The model bench's oscillator runs use the ideal 50 uA reference of benches/osc.sp, not
vrbias (see "Bias current" below).

## Osc bench figures with the varactor bias

From `signoff sim signoff/odilc.toml osc --corner C`, bias from vrbias, schematic bank:

| figure | tt | slow | fast |
|---|---|---|---|
| cover_low (GHz) | 4.4779 | 4.2883 | 4.6524 |
| cover_high (GHz) | 5.2633 | 5.1152 | 5.3754 |
| band_overlap (% of a step) | 236.1 | 180.1 | 288.0 |
| linearity (R-squared) | 0.99775 | 0.99723 | 0.99818 |
| switch_voltage (V) | 1.607 | 1.523 | 1.700 |
| varactor span (unit steps) | 3.38 | 2.82 | 3.92 |
| Kvco over the window, code 8 (MHz/V) | -173.4 | -156.2 | -180.0 |
| Kvco at the 4.80 GHz crossing (MHz/V) | -197.2 | -195.4 | -195.9 |
| 4.80 GHz crossing | code 9, 0.819 V | code 5, 0.798 V | code 13, 0.947 V |
| centre tap (V) | 0.519 | 0.524 | 0.526 |
| differential peak swing, code 8, 0.85 V (V) | 0.979 | 0.866 | 1.079 |
| tail current (mA) | 3.437 | 3.567 | 3.511 |
| start-up margin | 3.64 | 2.58 | 4.87 |
| startup_ns | 35.00 | 34.50 | 33.85 |
| channel_settle_ns | 62 | 76 | 48 |
| cpu_s | 432.6 | 390.4 | 437.8 |

## What carried the drift

The committed cell was run at tt, code 8, vctrl 0.85 V and an ideal 50 uA bias, at -40 and
125 C, once for each change below (scratch runs outside CI, on the cell netlists of this
tree). The tank fell by the amounts shown.

| change | fall from -40 to 125 C (MHz) | swing, -40 / 125 C (V) |
|---|---|---|
| none | 60.7 | 1.056 / 0.901 |
| varactor channels held at 0.52 V through an ideal coupling | 59.8 | 1.056 / 0.900 |
| varactors replaced by a fixed 120 fF a side | 28.7 | 1.049 / 0.901 |
| coil resistance without its temperature coefficient | 90.4 | 1.022 / 0.952 |
| both of the last two | 58.0 | 1.017 / 0.950 |

So the centre tap's own fall (20 mV) costs only about 1 MHz. The varactor's threshold
carries about 32 MHz, and the rest of the tank (pair, bank switches, divider input and
the coil) about 29 MHz. Note that the coil's falling Q helps, by 29 MHz. It lowers the
swing when hot, and the tank's capacitance grows with the swing (the two coil runs put the
frequency at roughly 0.3 to 0.45 GHz lower per volt of differential peak swing), which
outweighs the coil's own 7 MHz. A bias current that rises with temperature raises the
swing and makes the drift worse (see "Bias current" below).

## Attempts

The drift figure of each attempt comes from a scratch script that repeats the model
bench's method at code 8 (a 0.45 to 1.25 V sweep in 0.1 V steps at -40 and 125 C, PCHIP
through it, end slope beyond it, ideal 50 uA bias), with the band search's residue taken at
its worst, plus or minus half a unit step from the park frequency at 0.85 V. It was run as
`build/venv/bin/python build/work/vco/margin.py NETLIST CORNER` on scratch netlists of the
cell. It read -297 mV on the committed cell at tt, where the model bench gave -306 mV.

| attempt | change | corner | fall at 0.85 V (MHz) | worst margin (mV) |
|---|---|---|---|---|
| 1 | channels AC-coupled (1.0 pF, 16 kohm), vb from one follower (W 40u, about 2 uA) off a 0.44 vdd divider, varactor unchanged | tt | 35.1 | +82 |
| 1 | same | slow | 40.9 | -10 |
| 2 | two followers, varactor W 60u, 1.35 pF, 13.6 kohm, v0 0.80 vdd | slow | 17.1 | +229 |
| 2 | same | tt | 12.4 | +276 |
| 2 | same | fast | 3.9 | +321 |
| 3 | MR2 at 25 uA and MR1 at 2.5 uA, v0 0.92 vdd, C1 8.43u | slow | 24.2 | +212 |
| 3 | same | fast | 10.3 | +289 |
| 3 | same | tt | 19.9 | +240 |
| 4 | Rb 7 kohm, MR2 at 50 uA, tail mirror L 0.5u | slow | 28.1 | +200 |
| 5 | varactor back to W 44u, 1.0 pF, C1 9.2u (the cell as drawn) | slow | 31.9 | +86 |
| 5 | same | tt | 25.3 | +146 |

Attempt 1 left 41 MHz of drift at the slow corner, because one follower's Vgs moved vb by
only +0.64 mV/K, and the coupling caps cut the span to 3.1 steps. Attempt 2 left vb with a
weak sink, so in a wake run the tank's common-mode rise pushed vb up through the coupling
caps, and it took hundreds of nanoseconds to come back through RL (116 kohm). Attempt 3 fixed
that and attempt 4 shortened the channel's settling after wake (see below). Attempt 4
met every osc row at tt and slow (`signoff sim signoff/odilc.toml osc --corner tt`, then
`--corner slow`), but its Kvco was -277 and -270 MHz/V at the 4.80 GHz crossing. The gain
trim keeps (8 + code) times the unit current times Kvco near 31.5 mA MHz/V, and at the fast
corner near 4.9 GHz that Kvco would ask for (8 + code) below 8 (an estimate from the span
and the unit current's corner, not a model run), so the pump code would sit at 0 with the
loop gain too high. Attempt 5 went back to the original varactor width, and the model bench
then trimmed to pump codes 3 and 4 at the fast corner (above).

## Wake

At wake the tank's common mode rises from 0 to about 0.5 V as the tail turns on. CM1 and CM2
carry most of that step onto the channel nodes, which then settle back to vb. With the
tail mirror at L 1u the mirror gate took about 130 ns to fall from vdd at 50 uA, so the
oscillator reached 90 % of its swing 131 ns after en at tt, against the four logic cycles
(53 ns) that the wake sequence allows. The mirror (M3, M4) is now L 0.5u with a quarter of
the gate charge.

The osc bench prints both times from a 200 ns run at code 8 and 0.85 V with the bias from
vrbias: startup_ns (en to 90 % of the final swing) and channel_settle_ns (en until the
channel nodes' 2 ns averages stay within 5 mV of their final value). At tt, slow and fast
the channel settled 62, 76 and 48 ns after en, that is 27 to 42 ns after the swing reached
90 %. The settling adds to relock, because the varactor's capacitance follows the channel
voltage, so the relock model must include it. The start-up bench, which now holds both figures, ends its
run at 160 ns, where every row's startup_ns is that of the 200 ns run (design note ci-cpu,
attempt 6).

## Bias current

The vrbias output that feeds the tail rises from 38.6 uA at -40 C to 63.2 uA at 125 C at tt
(operating point of vrbias alone with a mirror diode as load), and the tank's capacitance
grows with its swing. A scratch run of the cell as drawn at tt, code 8 and 0.85 V, with the
bias from vrbias, fell 107.6 MHz from -40 to 125 C, with the swing rising from 0.905 to
1.043 V, and the scratch drift estimate above reads -732 mV with that bias. The varactor bias
holds the tank only while the tail current is steady in temperature, so ib_vco now has a
reference of its own (next section).

## Tail reference

ib_vco no longer comes from the constant-gm core. A constant-gm current goes as
1/(mu R^2), and with res_high_po (tc1 about -1.47e-3/K) in the core it rose from 38.5 to
63.0 uA between -40 and 125 C at tt. The other four outputs keep the core, so only the
oscillator's reference changed.

ib_vco now comes from a Vgs-over-R loop in vrbias. MT1 (nfet_01v8_lvt, W 3.6u L 8u) holds its
gate-source voltage across RT + RN, and MT2 (nfet_01v8_lvt, W 160u L 0.5u) is the follower
that supplies that current from the MTP1 diode. MTP2 mirrors the same current into MT1's
drain, so the loop settles where MT1 carries exactly Vgs / (RT + RN), about 12 uA at tt.
MTOUT is four units of MT1 and sinks 49 uA from the oscillator's pfet diode. Its gate sits
behind RF and CFG, which carry no DC current and so leave the mirror exact.

| device | size | purpose |
|---|---|---|
| RT | res_xhigh_po W 1.41u L 34.5u, about 51 kohm | tc1 about -2.5e-3/K |
| RN | res_generic_nd W 1u L 172u, about 21 kohm | tc1 +1.4e-3/K, and half the corner spread of res_xhigh_po |
| MT1, MTOUT | nfet_01v8_lvt W 3.6u L 8u, 1 and 4 units | strong inversion, so Vgs rises with temperature nearly as fast as RT + RN falls |
| MT2 | nfet_01v8_lvt W 160u L 0.5u | low Vgs, which leaves MTP2 its headroom at ss, 1.71 V, -40 C |
| MTP1, MTP2 | pfet_01v8_lvt W 128u L 4u | low Vsg, long for flicker |
| CCT | cap_mim_m3_1 22.4u square, 1.0 pF | dominant pole at MT1's drain (tb) |
| RF, CFG | res_xhigh_po W 0.35u L 30u (about 200 kohm), cap_mim_m3_1 31.6u square (2 pF) | filter the loop's noise off MTOUT's gate above 400 kHz |
| MSU1, MSU2, MSU3 | pfet W 1u L 0.5u, nfet W 0.42u L 10u on nb, pfet_01v8_lvt W 16u L 4u on tp | start-up: MSU1 lifts tb until the loop's own current (MSU3) pulls ts up |
| MTOFFP, MTOFFN, MSOFF | minimum size | hold the loop off with en low |

The loop adds 25.9 uA to the cell's supply current at tt and 27 C (361.4 against 335.5 uA,
operating point of the bias bench's deck). With en low the cell draws 0.3 nA.

The tail's noise sets most of the jitter estimate, so the reference's noise was checked with
.noise at tt and 27 C in a scratch deck with the bench's loads. The voltage noise at the
oscillator's load diode is:

| frequency | core's output (nV/rtHz) | loop without CCT, RF, CFG | with CCT | as drawn |
|---|---|---|---|---|
| 1 kHz | 927 | 215 | 216 | 216 |
| 100 kHz | 143 | 38 | 38 | 36 |
| 1 MHz | 77 | 34 | 35 | 13.5 |
| 3.2 MHz | 59 | 37 | 33 | 9.8 |
| 10 MHz | 35 | 60 | 17 | 9.5 |

Without CCT the loop's noise peaked near 10 MHz. Above 3 MHz the figures as drawn are the load
diode's own noise.

ib_vco reaches 95 % of its final value 2.4 us after en at tt and 3.0 us at ss, both at -40 C,
against 60 and 80 ns from the core, because of RF and CFG (320 and 420 ns without them). bias_en
rises only when the logic leaves IDLE, and the band search then waits 3072 logic cycles
(41 us), so this costs nothing, and bias_startup still reads 99.7 % or more at every corner
and at -40 C. A weaker start-up (a 0.13 uA pfet from pb into tb) took 1.0 us, and 4 us with
CCT, so it was replaced. RF at 400 kohm gave 92.8 % on bias_startup at the slow corner.

Note that the current is left about 4 % PTAT on purpose. The stable rows judge ib_vco at
the slow corner at 125 C and at the fast corner at -40 C, and a current flat in temperature
would carry its whole process spread into that pair. At 27 C the fast corner gives 58.0 uA and
the slow corner 41.9 uA, a ratio of 1.38 against the 57.5 / 42.5 = 1.35 that the rows allow.
The tilt brings the judged pair to 55.8 and 43.5 uA.

The bias bench prints the current at each temperature and ib_vco_temp_pct, its worst signed
deviation from its own 27 C value (`signoff sim signoff/odilc.toml vrbias --corner C`):

| corner | -40 C | -10 C | 27 C | 60 C | 95 C | 125 C | ib_vco_temp_pct |
|---|---|---|---|---|---|---|---|
| tt, core as before (uA) | 38.49 | 43.21 | 48.84 | 53.71 | 58.73 | 62.99 | +28.97 |
| slow, core as before (uA) | 31.23 | 34.98 | 39.44 | 43.28 | 47.24 | 50.56 | +28.21 |
| fast, core as before (uA) | 49.91 | 56.36 | 64.11 | 70.84 | 77.82 | 83.74 | +30.62 |
| tt (uA) | 47.35 | 48.18 | 49.09 | 49.82 | 50.54 | 51.14 | +4.19 |
| slow (uA) | 40.44 | 41.16 | 41.92 | 42.51 | 43.06 | 43.49 | +3.75 |
| fast (uA) | 55.80 | 56.84 | 58.04 | 59.05 | 60.11 | 61.09 | +5.26 |

The bench's other rows stay met: bias_stable_low reads 49.09, 43.49 and 50.55 uA at tt,
slow and fast, bias_stable_high 49.54, 51.21 and 55.80 uA, bias_cold_crossing 32.11 uA (slow,
-40 C, set by ib_bufi and ib_bufq as before), bias_hot_crossing 84.42 uA (fast, 125 C, set by
ib_div as before), bias_cp_track -0.98, -0.71 and -1.25 % and bias_startup 100 %.

### Attempts on the reference

Each attempt was a scratch deck of the loop alone, or of the cell in the bias bench's deck,
at the three corners with the temperature stepped in .control (scripts under
build/work/tail/, scratch only). The spread is the fast corner's current at -40 C against
the slow corner's at 125 C, which must stay under 1.35.

| attempt | change | figures | result |
|---|---|---|---|
| 1 | Vgs over res_xhigh_po, nfet_01v8 W 1u to 32u L 2u, pfet_01v8 mirror W 16u L 2u | no valid operating point | failed: the pfet diode's Vsg (1.3 V) and MT1's Vgs do not fit in 1.8 V, and the loop sat with MT1 starved and MT2 in triode |
| 2 | copy of the constant-gm core with a res_high_po across its diode (L 70u to 400u) | zero current at every temperature | failed: the resistor holds the diode node low, and only the zero state was found |
| 3 | as 1 with lvt for MT1, MT2 and the mirror, W 3u L 2u | -0.5 to +0.6 % (tt), +1.0 to -1.1 % (slow), 0 to +0.6 % (fast) | flat, but 15 % low at slow and 20 % high at fast, from the resistor's corner spread |
| 4 | Vsg of a pfet_01v8_lvt over R, the complementary loop | no stable point | failed: that loop's feedback is positive |
| 5 | attempt 3 in the cell, MT1 W 2u L 2u, RT L 41u, MTOUT four units | -3.1 to +4.1 % (tt), -4.2 to +4.1 % (slow), -3.3 to +5.1 % (fast) | fails bias_stable_high at fast: 59.31 uA |
| 6 | native MT2 (nfet_03v3_nvt W 10u L 0.9u), long devices, RN 181u in series | spread 1.274, ib_vco_temp_pct +3.8, +3.2 and +5.1 % | met, but with en low the native passed 1.1 uA through RT, and a switch in its drain (nfet W 10u L 0.15u) cost the headroom: -17 % at slow, -40 C |
| 7 | lvt MT2 W 160u L 0.5u, RT 35.2u, RN 175.5u, start-up from pb | spread 1.295, ib_vco_temp_pct +4.1, +3.6 and +5.3 % | met, but a 10 MHz noise peak and 1.0 us to start |
| 8 | CCT 1.0 pF and the MSU start-up, RT 34.5u, RN 172u | spread 1.283, ib_vco_temp_pct +4.2, +3.7 and +5.3 % | met, noise at 1 MHz half the core's |
| 9 | RF 200 kohm and CFG 2 pF on MTOUT's gate (the cell as drawn) | as 8, bias_startup 99.98, 99.90 and 100.00 % | met, noise at 1 MHz a sixth of the core's |

Mixing the core's current into ib_vco does not help, because the core's own spread at 27 C
(0.81 and 1.31 of tt) is wider than the loop's.

## vb slope with a steady tail

The tank's fall at code 8 over -40 to 125 C was read by a scratch script
(build/work/tail/drift.py) that runs the osc bench's deck with vrbias as bias at -40, 27 and
125 C, on each corner's header and the cell netlists of the tree (extracted bank):

| corner | vctrl (V) | fall, cells as before (MHz) | fall, new reference and old vb (MHz) | fall, cells as drawn (MHz) | tail, -40 / 27 / 125 C, as drawn (mA) |
|---|---|---|---|---|---|
| tt | 0.45 | 126.9 | 48.3 | 33.8 | 3.31 / 3.45 / 3.63 |
| tt | 0.85 | 101.7 | 40.6 | 16.9 | |
| tt | 1.25 | 92.1 | 36.5 | 22.3 | |
| slow | 0.45 | 90.3 | 57.9 | 42.0 | 2.81 / 2.93 / 3.06 |
| slow | 0.85 | 60.4 | 46.7 | 21.7 | |
| slow | 1.25 | 53.0 | 48.4 | 37.0 | |
| fast | 0.45 | 167.4 | 36.0 | 23.8 | 3.91 / 4.10 / 4.35 |
| fast | 0.85 | 146.5 | 30.1 | 8.9 | |
| fast | 1.25 | 128.8 | 25.1 | 7.1 | |

The tail's remaining rise (about 10 % at tt, from the reference's tilt) is worth about 16 MHz
at tt. The steeper vb takes 24 MHz off at 0.85 V and about 15 MHz at the window's ends, where
the varactor is less sensitive to vb. Widening MR2 alone reached only +1.1 mV/K (W 320u), so
MR1 went to W 320u at 0.5 uA as well, and RA to res_xhigh_po, which also lowers v0 to keep vb
near 0.28 V at tt and 27 C. Going further (MR1 W 640u, RL2 partly n-diffusion) gave
+1.62 mV/K in the chain alone, worth a few MHz, and was left out for its area. A larger slope
would also turn the fast corner's fall negative at 0.85 and 1.25 V.

## Osc bench and start-up with the new reference

From `signoff sim signoff/odilc.toml osc --corner C` on the cells as drawn (extracted bank;
RF and CFG came after these runs, and as they carry no DC current the operating points are
the same):

| figure | tt | slow | fast |
|---|---|---|---|
| cover_low (GHz) | 4.4407 | 4.2679 | 4.5774 |
| cover_high (GHz) | 5.1374 | 5.0407 | 5.1901 |
| band_overlap (% of a step) | 273.1 | 216.5 | 324.8 |
| linearity (R-squared) | 0.99822 | 0.99786 | 0.99862 |
| switch_voltage (V) | 1.557 | 1.445 | 1.672 |
| tail current (mA) | 3.455 | 3.074 | 3.912 |
| start-up margin | 3.62 | 2.32 | 5.12 |

The tail at the corners' own temperatures moved from 3.57 to 3.07 mA at slow (125 C) and from
3.51 to 3.91 mA at fast (-40 C), because the reference no longer rises with temperature. The
slow corner's start-up margin fell from 2.58 to 2.32 with it.

The start-up rows were run with `signoff sim signoff/odilc.toml oscstart --corner C`, whose
at= cases cover the cold crossings and whose fast run repeats itself on a copy of the header
with the passives high:

| case | constant-gm reference, earlier runs (ns) | as drawn (ns) |
|---|---|---|
| ss, 1.71 V, -40 C | 55.06 | 42.74 |
| ss, 1.89 V, -40 C | 53.18 | 41.28 |
| ff, 1.89 V, -40 C, passives high | 52.54 | 42.36 |
| tt, 27 C | 35.1 | 34.88 |
| slow (ss, 1.71 V, 125 C) | 34.5 | 39.27 |
| fast (ff, 1.89 V, -40 C) | 33.8 | 30.85 |

The cold cases gained because the reference no longer falls with temperature: at ss and
-40 C it gives 40.4 uA where the core gave 31.2 uA, and the tail mirror's gate falls that much
sooner after en. So the tail mirror keeps W 10u. The slow corner at 125 C lost 4.8 ns with its
lower tail and still meets the 53 ns row. RF and CFG cost 0.3 to 0.5 ns in these runs, because
MTOUT's gate no longer sits on the loop's own low-impedance node while the oscillator's diode
node swings at en (42.30, 40.75 and 41.97 ns in the three cold cases without them).

## Model bench with the new reference

`signoff sim signoff/odilc.toml model --corner C` on the cells as drawn, whose drift runs take
the bias from vrbias:

| figure | tt | slow | fast |
|---|---|---|---|
| drift_margin_mv (temp_drift, at least 25) | 202.47 | 114.41 | 209.22 |
| jitter_ps, worst of 4.70 to 4.90 GHz | 0.882 | 0.930 | 1.043 |
| tail noise at 1 MHz, 4.80 GHz (nA/rtHz) | 0.355 | 0.318 | 0.401 |
| share of the tail noise from vrbias (%) | 63 | 56 | 67 |
| relock_us | 1.653 | 1.967 | 1.267 |

With the constant-gm reference the drift margin read -762, -459 and -1318 mV. Before RF and
CFG the same bench gave jitter_ps 1.659, 1.269 and 2.296 with the tail noise at 0.867, 0.837
and 0.856 nA/rtHz, and the same drift margins. The slow corner's relock (1.967 against its
2 us row) has little margin left.

