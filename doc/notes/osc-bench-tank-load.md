# The oscillator decks miss the top level's tank wiring

The whole transistor deck runs 22 MHz below the oscillator alone at the same band and
vctrl: at slow, band 5 reaches 4.8 GHz at 0.813 V alone and at 0.684 V in the whole deck
(loop bench, run 8 of the README), and at tt at 1.003 V against 0.909 V.

Most of it is wiring. netlist/odilc_top.spice puts 15 fF on each side of the tank bus and
10 fF on the centre tap, and the osc bench's deck (benches/osc.sp), the settling run's
tuning deck (benches/settle_osc.sp), the spur bench's oscillator deck and the jitter
bench's oscillator deck have none of it. A scratch copy of the osc bench with the three
capacitors added, at tt on the cells of commit bc5dc20, gave:

| figure | osc bench | with the tank wiring |
|---|---|---|
| cover low (GHz) | 4.478 | 4.462 |
| cover high (GHz) | 5.263 | 5.239 |
| band overlap (% of a step) | 236 | 236 |
| linearity (R-squared) | 0.9978 | 0.9978 |
| vctrl for 4.8 GHz on band 8 (V) | 1.003 | 0.936 |

The remaining 27 mV to the whole deck's 0.909 V is within what the time step explains (the
trapezoidal rule reads the tank 0.09 % low at the osc bench's 3.5 ps and 0.12 % low at the
whole deck's 4 ps, design note ci-cpu), together with the short frequency window of the
osc bench (design note model-cpu).

The wiring lowers the whole range, which only helps cover_low (48 MHz of margin at fast in
run 3), and cover_high keeps about 190 MHz at slow (5.115 GHz in run 3, less about 24 MHz). The loop bench
does not depend on it, because its pre-runs find the whole deck's own lock voltage and the
settling run's oscillator is moved there.

The wiring goes into every oscillator deck together with the extracted bank, whose
layout sets the bank's part of this load. Until then the osc rows read up to 0.5 % high.

The three capacitors are now in the osc, settling-fit, spur and jitter oscillator decks, and
the bank is its extraction. In run 12 of the README the whole deck's lock voltage lay 9.5 mV
from the oscillator alone's at tt (0.7960 against 0.8055 V) and 30 mV at fast (0.8829
against 0.9129 V).
