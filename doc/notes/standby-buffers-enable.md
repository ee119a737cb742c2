# Output buffers: an enable for standby

## Symptom

In the first standby runs (run 17 of the README, doc/standby.md) the core drew 12.9, 11.4 and
19.9 mW asleep at tt, slow and fast, and the two CML-to-CMOS buffers drew 11.7, 10.3 and
18.3 mW of it. One buffer alone with its inputs at 1.5 V drew 5.94 mW at tt, with every stage
and both outputs at mid-rail, so the serializer's clock inputs sat at their switching point
too.

## Cause

cml2cmos had no enable. With the oscillator and the divider off, the CML stage's tail still
took its 0.6 mA from the 12:1 mirror, and each AC-coupled inverter, held at its own trip point
by its 16 kohm feedback resistor, conducted from vdd to vss. The predrivers and drivers
followed at mid-rail.

## Fix

cml2cmos has a last pin, en (high is on). The top level drives it from osc_en, so the buffers
wake with the oscillator and the divider, and the divider bench ties it to the buffers'
supply. With en low the buffer draws leakage only, and i and q rest low, ib and qb high.

| part | devices | en low |
|---|---|---|
| reference and tail | M52 under the diode M1, M53 (12 units of M52) under the tail M2 | no current in either, and the reference's pfet in vrbias rises to vdd and carries nothing |
| first inverters | M54 and M55 under M21 and M41 (twice their width), M60 and M61 from xn and xp to vdd | xn and xp at vdd, and through R20 and R40 gp and gn too, so the resistors carry nothing |
| gain stages | transmission gates M56/M57 and M58/M59 between yp, yn and R21, R41, with M62 and M63 on the far ends | hn held high and hp low, so out is low and outb high |
| enable inverter | M64, M65 | |

A pull-down on the mirror's gate was not used, because the reference current from vrbias
would then flow to ground. The two footers have the same unit, so M1's and M2's sources sit
equally high (28 mV at tt) and the tail stays within 0.1 % of its value before at every
corner. No device was added to gp, gn, hn or hp.

Two other arrangements were tried first, with the divider bench's ten seeds at slow.
Transmission gates (W 2u and 6u) in all four feedback paths put quadrature at 3.14 deg: a
switch on the driven side of a self-biasing resistor rectifies part of the full swing there,
and its junctions load the first inverters' light outputs. Footers on all four inverters moved
duty by about +1 % (52.47 % at slow), nearly all of it from the gain stages' footers. The gain
stages drive the predrivers' 36 um of gate, so a transmission gate there adds little, and the
first inverters' footers move nothing measurable, so each stage got what costs it least.

Note that the mismatch draws follow the netlist's device order, so adding devices redraws every
seed after the first buffer. The old buffer with the new devices left as unconnected dummies
gave 2.907 deg at slow (seed 3), against 2.860 before, so about 0.05 deg of any comparison is
the redraw alone.

## Figures

The divider bench, `signoff sim -j 3 signoff/odilc.toml divider --corner C --out build/h3/divider.C`
at each corner (ten seeds, schematic):

| corner | quadrature before (deg) | after | duty before (%) | after |
|---|---|---|---|---|
| tt | 2.574 | 2.185 | 49.21 to 49.81 | 49.40 to 49.98 |
| slow | 2.860 | 2.204 | 50.64 to 51.40 | 50.63 to 51.40 |
| fast | 1.604 | 1.464 | 48.49 to 48.91 | 48.62 to 49.00 |

The wake bench (benches/bufwake.py with benches/bufwake.sp, `signoff sim signoff/odilc.toml
bufwake --corner C`) runs the divider from the tank, holds both buffers asleep for 5 ns and
raises en. The wake is the time to the first rising edge after which every period of i, ib, q
and qb stays within 48 to 52 % duty (buffer_wake, at most 53 ns). The divider's release comes
12 logic cycles, about 157 ns, after osc_en.

| corner | buffer_wake (ns) | both buffers asleep (uW) |
|---|---|---|
| tt | 7.36 | 0.002 |
| slow | 11.57 | 0.51 |
| fast | 6.58 | 2.78 |

The standby power bench (benches/standby_power.py with benches/standby_power.sp,
`signoff sim signoff/odilc.toml standby_power --corner C`) holds the whole core in SLEEP with
the extracted bank, the reference running through refbuf and the DAC dithered at the parked
position nearest the corner's lock voltage, and reads every supply over one dither period. The
control logic's share comes from its gate netlist in SLEEP.

| corner | core (mW) | logic (mW) | standby_power (mW) | buffers' share (%) | CPU (s) |
|---|---|---|---|---|---|
| tt | 1.285 | 0.288 | 1.574 | 0.002 | 211 |
| slow | 1.059 | 0.255 | 1.314 | 0.04 | 202 |
| fast | 1.618 | 0.323 | 1.941 | 0.0005 | 251 |

The rest of the core asleep is the pump (31 to 33 %), the bias (28 to 32 %), the oscillator
(17 to 20 %), the DAC (14 to 16 %) and the logic's clock path in refbuf (5 to 6 %).
