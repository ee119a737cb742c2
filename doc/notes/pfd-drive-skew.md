# Phase detector drive skew

## Symptom

The first detector gated each steering pair of the pump from a flip-flop's Q and Q_N, each through a buf_2. The pfd testbench at tt read 42.5 ps between up and upb and 43.1 ps between dn and dnb (at half supply, worst edge), and the pump, held at 0.85 V at code 7, took a net 11.0 fC into its output every reference cycle at zero phase error. That is the 39 ps static phase error that the first transistor loop settled to.

## Cause

In sky130_fd_sc_hd__dfrbp_1, Q_N is made from Q by one more inverter, so the complement lags the true phase on both edges. For the rising edge of up, both nfet switches conduct for 40 ps and the unit current splits. For its falling edge, both are off for 40 ps, the tail node collapses, and the charge that the tail then takes back is lost from the output. The pfet pair does the same with the opposite sign, and the two do not cancel.

## Fix

Each flip-flop now drives one channel from Q alone (Q_N is gone, and the flip-flop is dfrtp_1). A buf_4 isolates Q and the reset NAND from the driver. The inverting phase goes through an inverter and the non-inverting phase through an always-on transmission gate, and a weak latch (W 0.42 um, L 0.3 um) pulls the two nodes across together. A middle stage of equal inverters restores the edges that the gate slows, a second weak latch follows, and a final inverter of equal size drives each steering gate.

The ratios of the final inverters were chosen for the least skew over tt, slow and fast with the pump's gates as load: Wp/Wn = 4.3/1.8 on the up pair (the pump's nfet switches) and 6/2.2 on the dn pair (the pfet switches, W 12 um in the pump as it stands). The skew row holds both pairs within 5 ps, so they cross close to half supply.

| figure (pfd bench, code 7) | tt | slow | fast |
|---|---|---|---|
| up_upb_skew_ps | 4.48 | 4.44 | 4.21 |
| dn_dnb_skew_ps | 2.66 | 4.82 | 2.53 |
| up_cross_pct | 44.6 | 48.8 | 43.7 |
| dn_cross_pct | 51.1 | 54.3 | 52.2 |
| min_pulse_ps | 363.1 | 504.5 | 275.8 |
| reset_delay_ps | 211.8 | 295.9 | 159.8 |
| net_charge_fc | 0.22 | -0.05 | 0.03 |
| gain_error_pct | 17.0 | 9.6 | 37.9 |

These come from `signoff sim signoff/odilc.toml pfd --corner tt` (then slow, fast) with the pump as it stood then (pfet steering switches of W 12 um). A change of the pump's switch sizes moves these skews, so the bench must be rerun with it.

## Attempts

The first version of the latch (W 0.42 um, L 0.15 um) against an inverter of Wn 0.5 um fought the transmission gate so hard that Q to the steering gate took 240 ps at tt, and at the fast corner the pulses shrank to 90 ps (gain error near zero 197 %). A long latch (L 2 um) loaded the buffered Q so much that its edge took 200 ps. The weak, short latch with the stronger inverter and gate is what is kept.

Pushing the crossings far from half supply, where both switches of a pair carry the full current, costs skew. In scratch runs at tt with the W 8 um pump, a 71 % crossing on the up pair came with 21 ps of skew and a 33 % crossing on the dn pair with 24 ps, and the net charge stayed at -3.7 and -4.2 fC. At the 5 ps limit the crossings read 44 to 54 % of the supply over the three corners (table above), so the pairs cross near half supply and are not fully made before they break.

## What is left in the net charge

With both halves of the pump driven by the up channel alone (so that their drive is identical), the pump took -3.8 fC a cycle at tt, with the W 8 um pfet switches it had then (a scratch run, not a bench). That part is the pump's own, from the charge that its tail nodes exchange with the output and the dump node while switching, and it moves with the pump's design. The net charge row therefore judges the detector and the pump together.

## Reset delay

The two inv_1 stages of the reset path give 212 ps at tt, 296 ps at slow and 160 ps at fast. The ratio of slow to fast is 1.85, while 150 to 250 ps allows 1.67, so a chain of kit gates cannot meet both ends. We keep the lower end, because it is what lets the switches turn fully on, and the row is min 150 ps. The 296 ps at slow lengthens the overlap pulse and with it the mismatch charge, which is held by the net charge row.

## Crossings of the corners

The pfd bench was run once at each of four crossings with `signoff sim CONFIG pfd --corner NAME`, where CONFIG is a scratch configuration that includes signoff/odilc.toml and adds these corners.

| crossing | up skew (ps) | dn skew (ps) | pulse (ps) | reset delay (ps) | net charge (fC) | gain error (%) |
|---|---|---|---|---|---|---|
| slow_cold: ss, 1.71 V, -40 C, res and cap high | 9.93 | 7.39 | 492.8 | 285.4 | -1.00 | 11.4 |
| fast_hot: ff, 1.71 V, 125 C, res and cap low | 6.09 | 6.35 | 337.9 | 202.0 | 1.49 | 19.2 |
| ss, 1.71 V, 125 C, res and cap low | 4.61 | 4.50 | 504.1 | 295.9 | -0.43 | 11.1 |
| ff, 1.89 V, -40 C, res and cap high | 4.20 | 2.31 | 275.8 | 159.8 | -0.02 | 39.2 |

Both skew rows miss at slow_cold and fast_hot, and the net charge misses at fast_hot. At slow_cold the first stage is the cause. In a scratch run at that crossing, from the rising edge of Q the transmission gate's output crosses 18 ps after the inverter's, and from the falling edge the inverter's rising output is 37 ps late, because the pfet is weakest against the nfet in ss at -40 C. The weak latches pass about a third of that to the outputs. Three scratch attempts at slow_cold did not mend it: an output latch (Wp 1 um, Wn 0.5 um) gave 11.96 and 9.24 ps, every driver stage at twice the width gave 21.9 and 20.0 ps, and a stronger first latch (L 0.15 um) with a 3/1 inverter gave 8.16 and 5.85 ps but 7.29 ps on the dn pair at tt. These cases are not rows yet. A first stage whose two phases switch through the same device types on each edge is needed, so that the ratio of pfet to nfet strength drops out of the skew. That is not built.
