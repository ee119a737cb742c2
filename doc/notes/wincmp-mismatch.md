# Window comparator: random offset as large as the built-in one

## Symptom

The first sizing (input units 4 µm / 1 µm, lvt loads 4 µm / 1 µm) met ±14 mV at tt, but 40 mismatch draws at ref = 0.85 V gave a standard deviation of 4.6 mV on the upper threshold and 4.9 mV on the lower one. At three sigma a threshold could land anywhere from near zero to twice its value.

## Cause

The built-in offset is only n kT/q ln 1.42, so the pair runs in weak inversion and every millivolt of threshold mismatch in the pair or its mirror goes straight to the input. The input devices and the loads were too small in area for that.

## Fix

The input units are 6 µm / 1.5 µm (three on the strong side, two of 6.35 µm on the weak side) and the loads 8 µm / 2 µm. The second-stage pfet was cut to 4 µm / 0.5 µm at the same time, because a copy of the large load on the first-stage output slowed the response to 750 ns. Thirty draws at tt now give a standard deviation of 2.6 mV (upper) and 2.4 mV (lower). Larger pairs were tried (8 µm / 2 µm, 2.2 mV) but add about 0.7 pF to vctrl, against about 0.4 pF for the chosen size, so they were not kept.

The draws were run at tt only, from scratch decks that switch on the kit's mismatch parameters (MC_MM_SWITCH = 1) with seeds 1 to 30.

## Now in the wincmp bench

The wincmp bench repeats the draws under signoff with ten fixed seeds at each corner (`signoff sim signoff/odilc.toml wincmp --corner CORNER --samples 10 -j 1`), with the reference taken from the DAC's filtered output at 0.45, 0.85 and 1.25 V.

| corner | above, sigma | below, sigma | centre, sigma | centre, worst of 10 |
|---|---|---|---|---|
| tt | 2.65 mV | 2.21 mV | 1.74 mV | 5.00 mV |
| slow | 2.84 mV | 2.40 mV | 1.86 mV | 5.29 mV |
| fast | 2.65 mV | 2.25 mV | 1.71 mV | 4.97 mV |

The centre (the mean of the two thresholds) is what the precharge sees, because it parks the DAC between the two edges. The worst draw is the same seed at every corner and every reference level, so it is a pair mismatch, not noise of the sweep. Halving it would take four times the input and load area, which would raise the comparator's load on vctrl from about 0.4 pF to about 1.6 pF (scaled, not simulated).
