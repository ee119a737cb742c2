# Settling run: divider latency without a delay line

## Design

The settling run keeps the loop's transistor blocks (refbuf, pfd, cp, lpf, vrbias, dac,
wincmp and tspc8 as the feedback net's load) and replaces the oscillator and the dividers
by a phase accumulator. A B-source current proportional to f(vctrl) - 4.8 GHz charges a
1 nF capacitor, so its voltage is the tank's phase in cycles less the nominal ramp. The
feedback edge rises wherever the total phase passes a multiple of 32 cycles and is squared
up by sky130_fd_sc_hd__buf_2. f(vctrl) is a cubic fitted to five short runs of vco, bank
and coil at the corner (benches/settle_osc.sp), each giving the frequency before and
after a 20 mV step of vctrl and the charge that the varactor gates draw for it. That
charge per volt is placed on vctrl as the oscillator's input capacitance.

## What failed

The first version delayed the behavioural edge by the divider's measured latency on an
ideal matched line (T element). A 65 ns probe run at tt with it took 5432 time points and
48.8 s of analysis. The line's breakpoints follow every edge it carries.

## Fix

The latency is now taken off the phase with the present frequency error,
phase(t - D) = phase(t) - D (f(vctrl) - 4.8 GHz), which delays a change of frequency by D
as the dividers do. The same 65 ns probe then took 1635 time points and 26.6 s. The term
differs from a true delay only within D of a vctrl jump, and the pump's kick on vctrl
comes just after a feedback edge, a whole reference period before the next one.

## Edge timing of the behavioural divider

With a steep behavioural edge (about 30 ps) and a 50 ps step limit, the feedback edge
stuck to the time grid. In a 100 ns run at tt with the pump off and vctrl 5 mV below the
fitted lock voltage, the phase advanced 1.29 ps a cycle but the feedback period changed by
0.07 to 8.3 ps from cycle to cycle. Other settings of the same run gave these feedback
period errors against the phase:

| edge | step limit | feedback period against the phase | analysis |
|---|---|---|---|
| 30 ps | 50 ps | -1.2 to +7.0 ps | 2272 points |
| 30 ps, 1 kohm and 20 fF after it | 50 ps | up to 0.6 ps | 2287 points |
| 30 ps | 10 ps | up to 0.27 ps | 10185 points |
| 230 ps | 50 ps | drifting, up to 0.49 ps | 2275 points |
| 230 ps | 20 ps | up to 0.07 ps | 5206 points |

The bench uses the last setting. The detector's pulses need a fine step for their charge
anyway, so the 20 ps limit applies to the whole settling run.
