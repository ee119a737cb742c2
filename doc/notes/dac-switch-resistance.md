# DAC: mid-scale step short by 0.15 LSB

## Symptom

The first ladder had every resistor drawn as the same 10 kΩ unit, with 2R as two units in series and a dummy switch in the termination leg. At tt the step from code 31 to 32 came out at 23.9 mV instead of 28.1 mV (DNL -0.15 LSB, INL 0.08 LSB), and code 32 sat 2.4 mV under VDD/2.

## Cause

Each leg is 2R plus the on-resistance of its switch (about 150 Ω), but the series resistors carry no switch. Looking down the ladder from any node we then see R plus about a third of the switch resistance instead of R plus half of it, so the binary weights are off by roughly Ron/(3R). The MSB, whose weight depends on the whole ladder below it, shows the error most.

## Fix

The series resistors are drawn 0.32 µm longer (L 42.47 µm against 42.15 µm for the leg units), which adds half a switch resistance (about 75 Ω) to each. Every leg, including the termination, is then exactly twice a series element. With the switches at 4 x 6 µm (pfet) and 2 x 3 µm (nfet), the first block bench (a scratch deck, since replaced by the dac bench) gave INL 0.005 LSB and DNL 0.007 LSB at tt, and under 0.03 LSB at the slow and fast corners.
