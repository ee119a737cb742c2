# Pump wake time after en

## Symptom

The first pump pulled its bias lines to the rails while en was low. After en rose, the output current took 220 ns at tt to come within 2% of its final value, mostly because 28 uA had to pull the pfet gate line (about 4.6 pF) down by 1.3 V. The nfet line came up in about 70 ns, so the down current would lead the up current by some 100 ns on every wake and move vctrl by tens of millivolts.

## Fix

The bias lines and the trim loop now stay up while en is low, and en (with each code bit) only opens the source switches of the units. In the off state the pump still draws 109 uA at tt for its reference, replica, trim amplifier and dump buffer. The wake time measured with up held on falls to 125 ns at tt (153 ns at slow, 97 ns at fast). What is left is the kick that the unit sources give the two gate lines when they close, and the trim loop settling after it. Decoupling the gate lines with 4 pF each made it slower (189 ns), so it was not kept.

## Remaining hazard

The pump should therefore be enabled at least 200 ns before the first pulse that counts, with the PFD still held in reset. While up and dn are low, every unit runs into the dump node and nothing reaches out, so the settling does no harm.
