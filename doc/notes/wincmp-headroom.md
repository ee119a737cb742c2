# Window comparator: thresholds collapse at the top of the window

## Symptom

With regular-threshold pfet loads (W 2 µm, L 1 µm) the thresholds at ref = 0.45 and 0.85 V were close to ±15 mV, but at ref = 1.25 V they fell to +11.7 and -12.8 mV at tt. Once the input pair's body was tied to its source (to remove the body effect), the comparator could not trip at all at 1.25 V.

## Cause

The first stage's drains sit one pfet Vsg below vdd. An operating point at tt with both inputs at 1.25 V put the diode side at 0.77 V with regular-threshold loads, only 60 mV above the pair's common source (0.71 V). The input pair is then deep in triode, so the offset set by its width ratio is lost. Tying the body to the source lowers Vgs, raises the common source and makes this worse.

## Fix

The mirror loads and the second-stage pfet are pfet_01v8_lvt. With the loads at W 8 µm, L 2 µm the diode side sits at 1.30 V in the same operating point. The input pair keeps its body on vss, so no deep n-well is needed. The thresholds now stay within 0.6 mV of each other from 0.45 to 1.25 V at tt and slow, and within 1.2 mV at fast.
