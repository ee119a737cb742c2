# Fine precharge: counted on the oscillator, not on the comparator

The standby sequence of "Changes to the odilc plan after the first transistor loop" (C-4)
finds the part of the precharge below one LSB by dithering the DAC between two adjacent codes
and counting the window comparator's decisions.
Worked through with the comparator as built (wincmp trips 14 mV either side of the DAC output,
and one LSB is 28.1 mV at 1.8 V), this cannot resolve vctrl below half an LSB.

With the DAC released, its output only feeds the comparator and has no filter, so a dithered
code just alternates the reference between two voltages one LSB apart. At code c the comparator
reports above when vctrl is over (c + 0.5) LSB, and at code c + 1 it reports below when vctrl is
under the same (c + 0.5) LSB. Every decision over the dither cycle answers the same question,
so the count tells which side of one boundary vctrl is on and nothing finer. With the DAC
parked, the filter is vctrl itself, and the comparator then measures the DAC against its own
average, which the logic already knows.

The logic therefore finds the fine part with the counter. After the 6-step search on the
comparator (loop still closed), it turns the pump off, parks the dithered DAC on vctrl and
runs a binary search over the 16 positions in eighths within one code of the coarse result,
counting div8 over 2^17 cycles at each. It keeps the position whose count is nearest a quarter
of the window, which is where the oscillator runs at its locked frequency. One count is
146 kHz, about 0.9 mV at 165 MHz/V, so the count resolves an eighth (3.5 mV) with room to
spare. The comparator's offset drops out of the C1 error, which leaves half an eighth and the
dither ripple. The search costs four windows, about 7 ms before the part sleeps.

In the bench's real-size standby case (standby_480_tt_real, `signoff sim signoff/odilc.toml
logic --corner tt`), vctrl was 0.87909 V in lock and 0.87891 V after 20 us of standby on the
plant model. The relock row should take its C1 error from this method, not from the
comparator's offset.
