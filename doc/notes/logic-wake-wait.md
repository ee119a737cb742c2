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
