# CML-to-CMOS buffer: quadrature lost to trip-point mismatch

## Failure

In the fixed-seed mismatch run at tt, the quadrature error reached 5.6 deg, and six samples of ten were over the specification's 3 deg. The edge timing was traced stage by stage through one sample. The largest step was the inverter after the self-biased one. Its trip point differs from the DC level of the node that drives it, and that node has a slow edge (about 6 mV/ps), so a few millivolts of offset became 1 to 2 ps.

## Fix

A second 100 fF coupling capacitor with its own 31 kOhm self-bias resistor now sits ahead of that inverter, so it too slices at its own trip point. The inverters were widened (3, 5, 6 and 10 um of nfet, with pfets about twice as wide). The preamplifier input pair went from 2 um to 6 um, and the divider's clock devices from 14 um to 20 um.

The fixed-seed mismatch runs of the divider testbench (`signoff sim signoff/odilc.toml divider --corner C`, 10 samples each) now give these results:

| corner | largest quadrature error | duty cycle range |
|---|---|---|
| tt | 2.94 deg | 49.08 to 50.15 % |
| slow | 2.94 deg | 50.22 to 51.61 % |
| fast | 2.12 deg | 48.24 to 49.06 % |

All three corners meet the specification, but the margin is small. The error has a part shared by I and Ib, which comes from the divider, and a part of opposite sign in the two, which comes from the buffer paths. Each has a sigma of about 0.5 deg, and no single stage dominates. The buffers draw 2.9 mA each at tt instead of the 1.5 mA planned.
