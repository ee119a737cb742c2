# DAC: precharge finer than one LSB

## Design

Standby keeps C1 joined to vctrl and parks the DAC on it, so the DAC holds both filter capacitors for as long as standby lasts. Relock then starts from whatever error the DAC leaves on C1. Half an LSB (13.3 mV at 1.71 V) makes relock 2.02 us at the slow corner, so the DAC is set finer than one code by dithering between two adjacent codes.

The dither is averaged inside the dac cell. The ladder's output (about 10 kohm) drives a 90 kohm res_high_po (Rf) into a 10 pF cap_mim_m3_1 (Cf), and the filtered node is the cell's `out` port, which feeds both the window comparator's reference and the park switch. The time constant is about 1 us (a 32-LSB step settles to 1/16 LSB in 6.0 us at tt, 7.8 us at slow and 4.5 us at fast). The loop stays locked with the park switch open while the logic searches, so the comparator compares the DAC's filtered output with the real locked vctrl. Only when the search is done does the DAC park.

The ports are unchanged: `vdd vss code5 code4 code3 code2 code1 code0 park vctrl out`. The DAC's output resistance is now about 100 kohm instead of 10 kohm, which matters for calibration (see below).

## Precharge sequence

Every step sets a position, waits, and samples `above` and `below` once at the end of the wait. A position in eighths (k + m/8) means code k + 1 for the first m of every 8 logic cycles (107 ns) and code k for the rest.

| steps | what is searched | positions tried | kept when | wait (logic cycles) |
|---|---|---|---|---|
| 1 to 6 | last code under the upper edge | binary over codes 0 to 63 | `above` = 1 | 768 (10.24 us) |
| 7 to 9 | upper edge in eighths, A | k + 4/8, then 2/8, 1/8 | `above` = 1 | 512 (6.83 us) |
| 10 to 14 | lower edge in eighths, B | A + 16/8, then 8/8, 4/8, 2/8, 1/8 | `below` = 0 | 512 |
| hold | (A + B)/2 + 1/16 | in sixteenths | | 512, then park |

The comparator's thresholds sit about 14 mV either side of its reference, and that offset moves with temperature (12 mV at fast, 18 mV at slow). Taking the mean of the two edges cancels it, and only the comparator's mismatch is left (cmp_centre). The lower edge is searched over 4 LSB above A, because the window is 48.5 mV wide (1.8 LSB) at ff, 1.71 V and 125 C before any mismatch. Both searches round down to an eighth, so their mean lies up to an eighth low. Adding a sixteenth centres the error, and the hold is then a multiple of a sixteenth. For an odd sixteenth (2m + 1) the select signal is high m + 1 cycles in one period and m in the next. The hold therefore switches codes as often as the search did, so the glitch that each code change leaves in the mean (below) weighs the same in both.

After the hold wait the logic turns the pump off and sets `park`. C1 settles to the DAC's mean with about 4 us (100 kohm on C1 + C2 + Cf). On wake the park switch opens.

## Error left on C1

| term | size | source |
|---|---|---|
| rounding | up to 1/16 LSB (1.67 mV at 1.71 V) | sequence above |
| glitch offset between codes 31 and 32 | up to +0.04 LSB (1.2 mV) | dac bench (dac_dither_error_lsb 0.072 to 0.085 LSB) |
| comparator mismatch | cmp_centre, worst of 10 seeds: 5.29 mV at slow | wincmp bench |
| dither ripple | 0.7 to 1.3 mV peak to peak at half duty, sampled at the same phase on both edges | dac bench |
| park switch release | under 0.06 mV | precharge bench (park_release_mv) |
| leakage while parked | 0.1 mV per nA through 100 kohm | park_leak is 125 pA at slow |

Every code change leaves a short glitch on the ladder, and between codes 31 and 32, where every bit switches, the glitches do not cancel: the dithered mean sits 0.072 to 0.085 LSB above the mean of the two static codes (dac bench, tt, slow and fast). The eighths between those two codes are then uneven but still in order. When both edges and the hold dither the same pair of codes, the offset cancels. When the upper edge dithers 31 and 32 and the lower edge 32 and 33, the hold keeps half of it, about +0.04 LSB (1.2 mV). That case and the rounding together gave the largest nominal error we have seen, +2.90 mV at ss, 1.71 V, -40 °C (precharge bench, scratch crossing configuration).

The precharge bench runs the whole sequence and prints the result as c1_error_mv. We allow 8 mV on C1. The linear relock estimate at slow gave 1.85 us with 3 mV in the last CI run and 2.02 us with half an LSB (13.3 mV), so 8 mV leaves it near 1.93 us if the other inputs stay as they were.

## Results

C1 against the locked vctrl (0.85 V) after the whole sequence, standby and the park switch's release, from the precharge bench (`signoff sim signoff/odilc.toml precharge --corner CORNER`; the crossings from a scratch configuration that adds them as corners):

| case | c1_error_mv | CPU (s) |
|---|---|---|
| tt | -0.96 | 122 |
| tt, 125 °C | -0.20 | 167 |
| slow | +0.57 | 169 |
| slow, eight mismatch seeds | -1.08 to +2.86 | 148 to 202 each |
| slow, lock at 31.6 LSB (`--at lock_lsb=31.6`) | +2.92 | 130 |
| fast | -1.38 | 144 |
| ff, 1.89 V, 125 °C | +0.14 | 181 |
| ss, 1.71 V, -40 °C, res and cap high | +2.90 | 231 |
| ff, 1.71 V, 125 °C, res and cap low | +1.10 | 185 |
| ss, 1.71 V, 125 °C, res and cap low | +0.32 | 171 |
| ff, 1.89 V, -40 °C, res and cap high | -1.59 | 177 |

## Calibration

With 100 kohm in series, a parked code change settles more slowly. Closing the park switch onto C1 + C2 with vctrl 8 LSB away takes 22 us at tt and 28 us at slow to come within 1/16 LSB (park_settle), so the logic must wait 3072 logic cycles (41 us) after any parked code change before it counts. At ss, 1.71 V and -40 °C the park switch has a dead zone near 1.0 V and this wait is not enough (see the note on the park switch dead zone).

## Why the first plan did not work

The plan counted the comparator's decisions over one dither period. A comparator that sees the raw ladder output only counts back the duty that it was given. Using C1 + C2 as the filter instead means the DAC is already parked on vctrl and overwrites the voltage being measured. Filtering on the DAC side, with the loop still locked, avoids both.

## Simulation accuracy

The precharge result is a millivolt out of 0.85 V. With ngspice's default reltol of 1e-3, the precharge bench at tt left C1 1.5 mV away from the ideal DAC voltage of the position it had chosen, where a run at 1e-4 agreed within 0.05 mV. The dac and precharge benches therefore set reltol to 1e-4.

The benches step the logic by stopping the transient, altering the pulse sources and resuming. ngspice takes the first edge of an altered pulse only from the breakpoint that the old pulse had set. Our first precharge bench started every source as a pulse with a 2 s period, so after an alter the edges of a 13 ns dither pulse were found only when a time step happened to land near them. The hold meant to be 3/16 came out between 0.157 and 0.172 of the time at the upper code. Every static pulse now ends its period exactly where the next alter comes, and the hold measures 0.186 to 0.190 (3/16 is 0.1875).
