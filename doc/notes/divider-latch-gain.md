# CML divider: latches that did not regenerate

## Failure

With 300 Ohm loads and 8 um latch pairs the latch loop gain was below one. Every output sat at the same 1.62 V, and the divider stayed in its balanced state for the whole run.

## Fix

The loads went to 500 Ohm (res_high_po 2.85 um by 2.9 um) and the latch pairs to 10 um lvt, which gives a loop gain of about 2 and a 0.6 V single-ended swing.

A noiseless transient can still rest on the balanced point of a symmetric divider, because nothing in the simulator breaks the symmetry. The divider testbench therefore starts with 40 mV across ip and in (`.ic`), and any deck that holds cmldiv needs a similar push.
