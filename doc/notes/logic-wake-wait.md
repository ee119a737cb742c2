# Wake waits for the pump and the oscillator

The first wake sequence turned the oscillator and the pump on and released the DAC and the
divider four logic cycles (53 ns) later. That is shorter than the pump's wake at every
corner and shorter than the oscillator's settling at all but the fast one. The pump takes
109 ns at tt, 151 ns at slow and 78 ns at fast from pump_en to within 5 % of its current
(cp bench, the en columns in "Pump wake time after en"), and the cp_wake row allows 250 ns.
The osc bench gives the oscillator 23 to 55 ns from osc_en to 90 % of its swing and 48 to
82 ns until its varactor channel settles, over tt, slow, fast and the four crossings ("Varactor
bias that holds the tank against temperature", Osc bench figures of the cell as drawn, and
"Oscillator at the crossings of the corners", Results). A loop closed before both are
ready starts with a pump current that is still moving and a tank whose frequency is still
settling.

WAKE now keeps the DAC parked and the divider held for a count of logic cycles taken from
the WAKE register, and only then releases the DAC and requests the divider's release. The
count must cover the cp_wake row's 250 ns, which is 19 cycles at 75 MHz, so it resets to 20
(267 ns). pump_en still rises with osc_en at the start of WAKE, so the pump wakes inside the
wait, and it stays low for the whole of standby, as the specification asks.

A standby released during the precharge search needs no wake at all, because the oscillator
and the pump are still on and the loop is still locked. The sequencer goes straight back to
ACQUIRE.

## Wait matched to the measured pump wake

Relock is counted from the wake request, and with the 267 ns wait it came to about 2.03 to
2.07 us at slow against its 2.0 us limit. The wait was set by the cp_wake row's 250 ns, not
by the pump itself, so the row and the count were brought down to what the pump needs.

The pump's wake (cp.wake_ns, the worse of the up and down runs from en at code 15) was run at
the three corners and at the crossings of the note "Oscillator at the crossings of the
corners", on the tree of commit fcdcc4e. The corners and the rows' at= cases come from
`signoff sim signoff/odilc.toml cp --corner CORNER [--at temp=T --at vdd=V]`, and the cases
with the passives against the transistors, which at= cannot set, from a scratch configuration
that includes signoff/odilc.toml and adds them as corners.

| case | process | vdd (V) | temp (C) | res, cap | wake up (ns) | wake down (ns) | cpu_s |
|---|---|---|---|---|---|---|---|
| tt | tt | 1.80 | 27 | typical | 109.08 | 29.08 | 32.1 |
| slow | ss | 1.71 | 125 | high | 150.95 | 38.45 | 25.4 |
| fast | ff | 1.89 | -40 | low | 78.19 | 22.16 | 40.7 |
| slow_cold | ss | 1.71 | -40 | high | 114.33 | 27.82 | 29.9 |
| slow, cold, high supply | ss | 1.89 | -40 | high | 104.15 | 26.15 | 58.2 |
| slow, high supply | ss | 1.89 | 125 | high | 139.35 | 35.44 | 38.9 |
| fast_hot | ff | 1.71 | 125 | low | 114.26 | 33.26 | 26.6 |
| fast, hot, high supply | ff | 1.89 | 125 | low | 104.97 | 29.97 | 25.9 |
| ss_passives_low | ss | 1.71 | 125 | low | 116.77 | 33.27 | 28.0 |
| ff_passives_high | ff | 1.89 | -40 | high | 102.36 | 25.35 | 50.3 |
| ff, hot, low supply, passives high | ff | 1.71 | 125 | high | 147.32 | 38.32 | 28.0 |

The slow corner is the worst case, at 150.95 ns. No crossing is slower, and the closest,
147.3 ns, has fast transistors against high resistors, which take the pump's bias current
down to that of the slow corner. The crossings therefore leave the gain intact.

The cp_wake row now allows 155 ns, and two rows hold the crossings where the pump wakes slowest
on each side and which at= can reach: cp_wake_cold at ss, 1.71 V, -40 C (114.3 ns) and
cp_wake_hot at ff, 1.71 V, 125 C (114.3 ns). WAKE resets to 12 cycles. The count must cover the
row at the fastest logic clock of the tuning range, 76.56 MHz at 4.90 GHz, where 12 cycles
give 156.7 ns, and it gives 160.0 ns at 4.80 GHz. 11 cycles (146.7 ns at 4.80 GHz) would not
cover the pump at slow. The oscillator's start-up (under 53 ns) and its varactor channel
(48 to 82 ns) settle well inside the wait. The wait drops by 8 cycles, 106.7 ns at 4.80 GHz,
which takes the estimate of relock from the wake request at slow to about 1.93 to 1.96 us.

The row's margin at slow is 4 ns. The pump's wake is set by its trim loop (see below), so a
slower trim loop will break the row, and the count must then grow with it.

With WAKE at 12, `signoff sim signoff/odilc.toml logic` ran 31 cases with 401 checks and no
failure, and found no unknown output bit. The wait read 160.0 ns in the 4.80 GHz standby
cases and 156.7 ns in standby_490_fast, and it took 129.0 s of CPU. The same bench on the
tree of commit fcdcc4e ran the same cases and checks, read 266.7 and 261.2 ns and took
147.9 s. pytest passed all 406 tests with the change.

## A faster pump wake by a compensating charge

A probe of the slow case's wake, with the run's own deck and models, shows where the 151 ns
goes. When en rises, the unit sources jump from 1.20 V to 1.71 V and lift the pfet gate line
from 0.575 V to 0.82 V. The replica's current drops with it and CREP falls by about 90 mV, so
the trim loop pulls the line back past its final value. The output current is 11 % of its
final value 10 ns after en, 17 % low at 50 ns, 19 % high at 90 ns, and it comes within 5 % at
151 ns. The tail is the trim loop recovering CREP, not the gate line's own recovery.

The kick can be cancelled by a charge of the opposite sign. The source switches' gates (enb
and the gated code bits) fall as the units turn on, so a capacitor from each of them to the
gate line, sized with the units it switches, pulls the line down as the sources pull it up. This
was tried in scratch copies of the cp deck at each case above, with the cell's netlist edited
and no change to the schematic. With ideal capacitors of 12 fF per unit (96 fF on enb for the 8
fixed units, 12, 24, 48 and 96 fF on the code bits), the final currents stayed within
0.002 uA and the up wake fell as below. The down wake moved by at most 2.3 ns.

| case | code 15, now (ns) | code 15, compensated (ns) | code 7, compensated (ns) | code 3, compensated (ns) |
|---|---|---|---|---|
| tt | 109.1 | 58.8 | 56.8 | 56.4 |
| slow | 150.9 | 80.0 | 77.3 | 76.9 |
| fast | 78.2 | 75.1 | 64.7 | 60.8 |
| slow_cold | 114.3 | 61.2 | 58.4 | 57.9 |
| fast_hot | 114.3 | 65.1 | 62.2 | 60.8 |
| ss_passives_low | 116.8 | 102.9 | 95.7 | 60.8 |
| ff_passives_high | 102.4 | 59.0 | 55.3 | 53.6 |
| ff, 1.71 V, 125 C, passives high | 147.3 | 84.4 | 78.5 | 77.5 |

At slow, 7 fF per unit gave 133.9 ns, 10 fF 118.4 ns, 13 fF 84.0 ns and 16 fF 99.5 ns. Over-
compensation rings, so the best size differs between corners: 14 fF gave 88.6 ns at slow and
49.9 ns at fast. The same caps as cap_mim_m3_1 squares at 2 fF/um2 gave 61.0, 91.8 and
75.0 ns at tt, slow and fast with code 15, and 106.9 ns at ss_passives_low.

This would put the pump's wake under 92 ns at the three corners, where the oscillator's 82 ns
of varactor settling starts to set the wait, and a row of about 100 ns with 8 cycles would take
about 53 ns more off relock. It is not in the cell. It adds about 0.28 pF on the gate line at
code 15, which slows the trim loop that is being reworked, and it has not been run through the
cp bench's other rows, the loop and model benches or the spur bench. Only the wake transient
of the deck was run.
