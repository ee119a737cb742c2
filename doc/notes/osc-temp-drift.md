# Varactor bias that holds the tank against temperature

The varactors (M6, M7, nfet_01v8, W 44u L 0.5u) keep their gates on vctrl, but their
channels no longer sit on the tank. Each channel node (vsp, vsn) is coupled to its side of
the tank through a 1.0 pF cap_mim_m3_1 (CM1, CM2) and biased through about 7 kohm of
res_high_po (RB1, RB2) from vb. The C-V step therefore sits near vctrl = vb + Vth. vb rises
with temperature at about the rate at which the varactor's threshold falls, so the step
holds still, and the varactor's own share of the drift (about 32 MHz at tt, below) is gone.
The step also sits lower than before, near the window centre, so that the tuning curve is
steep in the middle of the window and has equal range on both sides of the park voltage.

vb comes from two nfet source followers in series from v0, a 0.93 vdd tap of a
res_high_po divider filtered by 2 pF (C0):

| device | size | current (tt, 27 C) | purpose |
|---|---|---|---|
| MR1 | W 40u L 0.5u | about 2.5 uA through RL1 (370 kohm) | weak inversion, so its Vgs falls about 0.7 mV/K |
| MR2 | W 40u L 0.5u | about 50 uA through RL2 (5 kohm) | drives vb and sinks the coupling caps' charge at wake |
| CB | 0.8 pF | | holds vb against the tank's common-mode ripple |

At tt vb is 0.21, 0.27 and 0.36 V at -40, 27 and 125 C (operating point of the cell alone,
about +0.9 mV/K), and 0.06 V lower at the slow corner. The bias draws about 60 uA from vdd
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

## Osc bench figures of the cell as drawn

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
voltage, so the relock model must include it.

## Bias current

The vrbias output that feeds the tail rises from 38.6 uA at -40 C to 63.2 uA at 125 C at tt
(operating point of vrbias alone with a mirror diode as load), and the tank's capacitance
grows with its swing. A scratch run of the cell as drawn at tt, code 8 and 0.85 V, with the
bias from vrbias, fell 107.6 MHz from -40 to 125 C, with the swing rising from 0.905 to
1.043 V, and the scratch drift estimate above reads -732 mV with that bias. The varactor bias
holds the tank only while the tail current is steady in temperature. A tail reference that
rises no faster than the coil's loss (about 20 % over the range) or an amplitude loop is
still needed, and the drift row should see the bias from vrbias.
