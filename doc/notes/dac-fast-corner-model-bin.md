# DAC: fast corner stops on a model parameter check

## Symptom

The DAC bench ran at tt and slow but stopped at the fast corner (ff, -40 °C) with a BSIM4 fatal error, "u0 at current temperature is not positive", on the termination switch (nfet_01v8, W 6 µm, nf 2, L 0.15 µm). Every analysis after it returned no data.

## Cause

The kit selects a model bin from the width of one finger. The bin that a 3 µm finger of nfet_01v8 at L 0.15 µm lands in (nshort_model.16) has a mobility that goes negative at -40 °C in the ff parameter set. A single 6 µm finger, or any nf = 1 device we tried from 0.42 to 6 µm, passes at all three corners.

## Fix

Wide switches are drawn as single-finger devices repeated with mult (2 x 3 µm nfet, 4 x 6 µm pfet) instead of nf. Note that a bench that hits this error prints only warnings in the log, so the DAC bench counts every figure it could not compute as a failure.
