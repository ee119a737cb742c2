# TSPC counter: divide-by-3 at 3.0 GHz at the slow corner

## Failure

The first stage of tspc16, sized at 2 um for its clocked devices, divided a 3.0 GHz clock by 3 at the slow corner (ss, 1.71 V, 125 C). Its output ran at 1000 MHz instead of 1500 MHz. The counter held up to 2.85 GHz. Wider devices did not help, because they load both the clock and the stage's own feedback node.

## Fix

The first stage was scaled to 0.8 of that size, and it now divides 3.0 GHz correctly at slow (1502 MHz). The margin is small: at 3.15 GHz it divides by 3 again. The later stages run at 1.2 GHz and below and keep half size.
