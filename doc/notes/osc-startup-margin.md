# Start-up margin short at the slow corner

## Cause

The first pair (W 24u, then 80u, both L 0.15u) gave a start-up margin of 1.5 at tt
and 1.7 at the slow corner, against the 2.5 required. The osc testbench defines the
margin as the pair's negative conductance gm/2 over everything else the tank loses
at resonance. Both come from an operating point and a differential AC run at code 16,
and the least value over the three control voltages is kept. Code 16 is the worst case
because the coil's parallel loss resistance falls as the square of frequency. At 125 C
and about 4.2 GHz the coil alone costs about 3.5 mS. The on switches of the bank and
the pair's own output conductance add another 1 mS or so.

## Fix

The pair is now 300u wide in 60 fingers at L 0.18u. The width takes it into moderate
inversion (gm about 23 mS at 1.75 mA a side at the slow corner), and the longer channel
halves its output conductance for a 3% loss of gm. The bank switches were widened from
16u to 32u, which halves their loss. The wider pair adds about 60 fF across the tank,
so the fixed MIM was reduced to keep the band plan. The margin at the slow corner is
now 2.62.
