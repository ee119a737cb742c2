# TSPC divide-by-16: preset count for the release

## Design

tspc16 is a ripple counter of four TSPC toggle stages. Each stage toggles on the rising edge of the stage before it, so the count goes down. When the divider is released on a reference edge, its first feedback edge comes late by the release path (refbuf's flip-flop and buffer), the wait for the next rising I edge (anywhere in one 417 ps period) and the ripple from I to out. At the slow corner the release bench gave +825 to +1190 ps over its eight phases with the old reset state of 15 and out = q4 (I from a clkbuf_8 in that run).

The reset state is now 5 (q4 q3 q2 q1 = 0 1 0 1) and out is q4 through one inverter, so out rises when q4 falls, on the step from 8 to 7. The first rising edge of out comes 14 I-cycles after the first counted edge instead of 16 (k = 2, 834 ps earlier). Dropping the second output inverter takes another 110 ps off the ripple at slow. In steady state out still divides by 16 with a 50 % duty cycle.

| stage | reset value | how it is held in reset |
|---|---|---|
| q1 | 1 | n1 pulled high (unchanged); the I clock keeps q1 high |
| q2 | 0 | n1 pulled low by `rst`, n2 held high by a pfet on `rst_n`; q1 is high, so q2 is driven low |
| q3 | 1 | a pfet on `rst_n` holds q3 high while its clock q2 is low |
| q4 | 0 | as q2 |

`rst` comes from a minimum inverter on `rst_n` inside the cell. The first stage is unchanged, so the I clock sees the same load, and the dummy tspc16 on Q still matches it.

## Failure on the way

The first attempt reset q2 low by holding n1 high and opening the evaluate stack with a series nfet on `rst_n`. Because q1 sits high in reset, stage 2 is transparent at the moment of release: n2 discharged at once and q2 rose without a clock edge. That extra count made the first edge come four I-cycles early (-767 ps at slow, phase 0). Holding n1 low in reset removes it, because the evaluate stack then stays off until q1 has fallen and risen once.

## Results

The release bench (`signoff sim signoff/odilc.toml release --corner C`) sweeps the I clock's phase at release over one period in eight steps, with I from a clkbuf_16, which is about as strong as the cml2cmos output stage. A clkbuf_8 did not reach the rails at slow, and gave -146 to +219 ps there. The error is the first feedback edge less the reference edge that the detector compares it with. The true extremes can lie up to one step (52 ps) beyond the sampled ones.

| corner | early (ps) | late (ps) | tspc16 at 3.0 GHz |
|---|---|---|---|
| slow | -123 | +242 | divides by 16 |
| tt | -396 | -32 | divides by 16 |
| fast | -583 | -219 | divides by 16 |

k was chosen at the slow corner, where the relock row binds and reaches 2 us at about 0.38 ns of release error. The other corners come out early, because their release path and ripple are faster while k stays the same. From slow to fast the window moves by 0.46 ns. No single k puts all three corners inside 0.38 ns, so the fast corner's relock must be computed from these figures and not from the slow corner's.

## Finer steps

Any counter clocked by I alone leaves one full I period of spread, because the oscillator's phase at wake is random. A finer step needs the counter to start from another clock phase. A select between I, Q, Ib and Qb, decided by sampling I and Q at the release, would cut the spread to 104 ps. It costs a four-input clock multiplexer ahead of the first stage (delay and jitter in the feedback path, and a load that Q, Ib and Qb must then all see alike to keep the quadrature), a phase detector that can go metastable when the release meets a clock edge, and a glitch-free switch while the clocks run. Since the slow corner lands inside the relock budget with k = 2, the select is not built.
