# Window comparator: slow corner stops on the bias device

## Symptom

The comparator bench ran at tt and fast but stopped at the slow corner (ss, 125 °C) with a BSIM4 fatal error, "Pclm is not positive", on the bias pfet (W 0.42 µm, L 20 µm).

## Cause

That geometry falls in a pfet_01v8 bin (pshort_model.41) whose ss parameters are out of range at 125 °C. Neighbouring geometries (W 0.42 µm at L 5 to 15 µm, W 1 µm at L 20 µm) pass at all three corners.

## Fix

The bias pfet is W 1 µm, L 20 µm. It gives 1.08 µA at tt, 0.90 µA at slow and 1.44 µA at fast into the bias diode, and the comparator's supply current is 5.5 µA at tt.
