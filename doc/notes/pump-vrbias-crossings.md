# vrbias spread at the corner crossings

The corner-stable currents come from a constant-gm core, whose current goes as 1/(mobility x RS^2). At the three corners the terms cancel: the slow corner pairs low mobility (ss, 125 °C) with high resistance, and the fast corner pairs high mobility (ff, -40 °C) with low resistance. The vrbias testbench gives 48.8 to 52.4 uA on every output from 1.71 to 1.89 V at tt, slow and fast.

At the crossings the cancellation is lost. With the corner models and resistor corners of the slow and fast headers but the other temperature, at 1.71 V, the testbench gives:

| case | ib_vco (uA) | ib_div, ib_bufi, ib_bufq (uA) | ib_cp (uA) |
|---|---|---|---|
| ss, res high, -40 °C | 31.2 | 32.2 | 24.0 |
| ff, res low, 125 °C | 79.5 | 81.5 | 28.8 |

So the oscillator tail and the CML blocks get about -35% and +65% there. The blocks that take these currents must be checked at both crossings, or the reference replaced by one that is flat in temperature (for example a bandgap-derived current). This is not mended yet.
