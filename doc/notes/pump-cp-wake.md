# Pump wake time after en

## Standby as built

The bias lines, the dump buffer and the trim loop (replica, trim amplifier and CREP) stay up while en is low. en, with each code bit, only opens the source switches of the units. When en rises, the unit sources jump from about 1.2 V to VDD and kick the pfet gate line through the units' gate capacitance. The pfet diode pulls the line back within about 40 ns, and the trim loop then settles the replica node, which moved during the kick. The down side has no such kick because ib_cp holds its gate line.

## Wake both ways

The cp deck measures the wake with code 15 and out = 0.85 V, from the edge to the last time the output current is more than 5 % off its final value. "en" is en rising with one side held on. "Hold" keeps en high and both sides off, as with the detector held in reset (its en low holds up and dn low), so every unit runs into the dump node, and then turns one side on.

| corner | en, up (ns) | en, down (ns) | hold, up (ns) | hold, down (ns) |
|---|---|---|---|---|
| tt | 109 | 29 | 40.9 | 0.34 |
| slow (ss, 1.71 V, 125 C) | 151 | 38 | 54.0 | 0.42 |
| fast (ff, 1.89 V, -40 C) | 78 | 22 | 31.1 | 0.28 |
| ss, 1.71 V, -40 C, res high | 114 | 28 | 41.5 | 0.40 |
| ff, 1.71 V, 125 C, res low | 114 | 33 | 45.0 | 0.35 |

The figures come from `signoff sim signoff/odilc.toml cp --corner CORNER` and, for the crossings, from the scratch crossings configuration described in pump-cp-headroom.md. wake_ns, the figure that the relock model reads, is the worse of the two en columns.

## Keeping the units running in standby

en cannot hold the output switches off by itself. The steering pairs are driven straight from the detector's delay-matched up, upb, dn and dnb, and gating them inside the pump would put a gate of a different kind in each half of a pair and bring back the skew that the detector's drive removes. A static series switch in the output path would cost the headroom that out = 1.25 V does not have at ss, 1.71 V, -40 C.

The hold columns show what the standby sequence gains by keeping pump_en high and holding the detector in reset instead. The current is then within 5 % in 31 to 54 ns on the up side and at once on the down side, and the trim loop is already settled. The cost is the pump's full current, 2 Icp VDD (about 0.7 mW at code 7 and tt), during standby.
