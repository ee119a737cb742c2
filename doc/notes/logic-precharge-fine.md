# Fine precharge: the comparator's two edges on the filtered DAC

## What the logic did before

The first standby sequence found the part of the precharge below one LSB by counting the
oscillator. It turned the pump off, parked a dithered DAC on vctrl and ran a binary search
over 16 positions in eighths, counting div8 over 2^17 cycles at each, which took about
7 ms with the loop open. We chose that because a comparator looking at the raw ladder output
only sees two voltages one LSB apart when the code is dithered, so its decisions cannot
place vctrl finer than half an LSB.

## Why it changed

The DAC as built removes that reason. The dither is averaged inside the dac cell (the
ladder's 10 kohm and a 90 kohm resistor into 10 pF, about 1 us) ahead of both the comparator
and the park switch, so with the park switch open the comparator sees a steady voltage at
any eighth and compares it with the real locked vctrl. The cell was sized and simulated for
one sequence, described in the DAC note "DAC: precharge finer than one LSB" under
"Precharge sequence", and the precharge bench's C1 error only carries over to the part if the
logic runs that same sequence with the same waits.

The count-based search also fits the new cell badly. With about 100 kohm in series, every
parked position needs the 3072-cycle settling wait before it can be counted, and the loop
stays open all that time while the DAC pulls vctrl around.

## What the logic does now

With the loop still locked, COARSE finds the last code under the comparator's upper edge in
six steps of 768 cycles, and FINE finds the upper edge A in eighths (three steps) and the
lower edge B within 4 codes above A (five steps), each step 512 cycles. CENTRE holds
(A + B)/2 + 1/16 for 512 cycles, and only then does SLEEP turn the pump off and park the DAC
on vctrl. The whole search takes 9216 cycles (123 us).

The mean of the two edges drops the comparator's half-width, which moves with temperature
(about 12 mV at fast and 18 mV at slow). It does not drop a centre offset, where both edges
move the same way, because that offset moves A and B together. The precharge then lands off
by the same amount, and the cmp_centre row bounds it inside the 8 mV allowed on C1.

In the logic bench (`signoff sim signoff/odilc.toml logic --corner tt`, on the plant model)
C1 after 40 us of standby was 1.57 mV from the locked vctrl with the nominal edges at
+-14 mV, -0.19 mV with both edges at +-20 mV, and -5.46 mV with both edges 6 mV up
(DAC + 20 mV and DAC - 8 mV). The first two show the half-width cancelling to within the
sixteenth of rounding, and the third shows the centre offset passing straight through.
