# Feedback edge alternating by 4 ps on every other cycle

## Symptom

The first whole-loop transistor run at tt locked at 4.800024 GHz, but the phase error over
its last ten reference cycles alternated between 30.3 and 34.2 ps, a spread of 4.13 ps
against the 1.16 ps of lock_tt. The oscillator's periods were steady (208.332 ps, 0.008 ps
rms over the window) and so were the reference edges, while the feedback periods read
6666.67 ps -3.9, +3.8, -3.9 ps and so on.

## Cause

The feedback net drives the PFD and tspc8, the divide-by-8 for the logic's counter. The
first TSPC stage of tspc8 toggles on every feedback edge, and its clocked gates present a
different capacitance in each of its two states, so the feedback edge came 4 ps later on
alternate cycles. tspc16 itself repeats exactly each output cycle, so it was not the cause.

## Fix

tspc8 now clocks its first stage from a two-inverter buffer (1 um / 0.5 um, then 2 um /
1 um), so the feedback net sees the same load on every cycle. A 110 ns whole-deck run with
the pump off then gave feedback periods equal to 32 oscillator periods within 0.06 ps on
every cycle.
