# Pump up/down matching at the window edges

## Symptom

The first pump had plain mirrors: a pfet diode fed by two nfet units set the pfet sources, with no feedback. The cp testbench gave an up/down mismatch of 6.1% at out = 1.25 V, code 15, at the slow corner, and 4.6% at the fast corner, against the 5% that the loop plan allows.

## Cause

Without cascodes (there is no headroom for them at 1.71 V and out = 1.25 V) the up current falls and the down current rises as out goes up, through channel-length modulation and, at the slow corner, the pfet sources running close to triode. The reference diodes also sit at drain voltages unlike those of the sources, which adds a code-independent offset of 2 to 3.5% at the fast corner.

## Fix

A replica branch (two pfet and two nfet units with their on-switches) is held at out by a low-gain trim amplifier, which adds or removes up to 3.5 uA in the pfet diode. The replica node carries a 38 x 38 um MIM (about 2.9 pF) as the loop's dominant pole, and the amplifier's small tail keeps the loop well inside the pole of the pfet gate line. A complementary input pair covers the whole window. Worst mismatch is now 1.1% at tt, 2.5% at slow and 1.3% at fast.

A second change was tried and reverted. Halving the pfet steering switches to W 4u halved the switch charge at zero phase error (11.4 fC to 6.4 fC at tt), but at out = 1.25 V the switch left saturation, dropped 0.19 V at 322 uA and pushed the mismatch to 16% at tt and 22% at slow. The switches stay at W 8u.

## Later change

The trim amplifier and the dump buffer were redesigned for headroom at out = 1.25 V, and the output switches went to W 12u (pump-cp-headroom.md). The matching figures of the present pump are given there.
