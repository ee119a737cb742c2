# Lock voltage leaves the window after a temperature swing

The band search and gain trim run once, at whatever temperature the part wakes up in. The
band code is then held while the die moves across -40 to 125 C, and the loop must follow the
tank's drift with the fine varactor alone. The specification's temp_drift row asks for at
least 25 mV between the moved lock voltage and the pump's compliance window (0.45 to 1.25 V).

## What the model bench found

The model bench (benches/model.py) ran the oscillator deck at 0.45 to 1.25 V in 0.1 V steps,
at both temperature ends and the corner's own, and solved for the lock voltage of each target
with the code that the search keeps at the other end. Each cell shows the worst of the three
targets (4.70, 4.80 and 4.90 GHz). The cell netlists were those of the
schematics at the time of the run, and the pump's window was taken as 0.45 to 1.25 V rather
than measured.

| corner | calibrated at -40 C, moved to 125 C | calibrated at 125 C, moved to -40 C | drift_margin_mv |
|---|---|---|---|
| tt (1.8 V) | 0.749 to 0.149 V at 4.70 GHz | 0.896 to 1.201 V at 4.70 GHz | -301 |
| slow (1.71 V) | 0.972 to 0.531 V at 4.70 GHz | 0.922 to 1.233 V at 4.90 GHz | 17 |
| fast (1.89 V) | 0.778 to 0.406 V at 4.70 GHz | 0.931 to 1.194 V at 4.80 GHz | -44 |

A later `signoff run` of the whole configuration, on the cells as committed, gave -306 mV at
tt, -468 mV at slow and -101 mV at fast, so the slow corner fails too once the divider's
final input load is on the tank.

At tt the whole tank falls by 57 to 61 MHz from -40 to 125 C at a fixed code and control
voltage, about 1.4 unit steps. The budget allowed 7 MHz for the coil and about 0.2 V of
varactor slide. The varactor's own curve makes it worse, because it is nearly flat below
0.65 V (4 to 10 MHz per 0.1 V) and steep above 0.9 V, so a part calibrated cold with its
lock near the window centre has little range left on the low side once it warms up. The
4.70 GHz case at tt runs off the end of the curve, and the figure printed is the end slope
extended to the target.

## Ways out

Any of these would move the row:

- centre the varactor's steep region on the window (a different Vct or gate bias), so that
  the span is shared evenly on both sides of the park voltage;
- widen the varactor span beyond 2.5 steps, which the overlap and Kvco rows can afford;
- let the logic step the band code when the window comparator sees vctrl near a limit
  while locked, which needs a change to the logic and a hitless band switch;
- find what carries the 60 MHz drift (device capacitance of the pair, switch junctions or
  the divider's input) and trim it at the source.

## Varactor bias that moves with temperature

The oscillator now takes the first and last ways out together. The varactor channels are
AC-coupled from the tank and biased from vb, which rises about 0.9 mV/K while the
varactor's threshold falls, so the C-V step holds still and the varactor's own share of the
drift (about 32 MHz at tt) is gone. The step also moved down to the window centre
(doc/notes/osc-temp-drift.md). On the cell as drawn this bench gave drift_margin_mv = 104.24
at slow and 139.67 at fast (`signoff sim signoff/odilc.toml model --corner slow`, then
`--corner fast`). It was not run at tt, where a scratch run of code 8 that repeats this
bench's method, with the band search's residue taken at its worst, gave +146 mV.

## The bias current's own drift

This bench runs benches/osc.sp, whose tail reference is an ideal 50 uA. The vrbias output
that feeds the oscillator rises with temperature, from 38.6 uA at -40 C to 63.2 uA at 125 C
at tt (operating point of vrbias with a diode load like the oscillator's own mirror), and the
tank's capacitance grows with its swing. With the bias from vrbias the same tank at code 8 and
0.85 V falls 107.6 MHz from -40 to 125 C at tt, with the swing rising from 0.905 to 1.043 V,
and the scratch drift estimate reads -732 mV. So this row's figure holds for a
temperature-stable tail current only. The oscillator needs a tail reference that rises no
faster than the coil's loss (about 20 % over the range) or an amplitude loop, and this bench
needs its oscillator runs biased from vrbias, before the row speaks for the chip.

## Park voltage and lock window as the logic sets them

Until now this bench parked the band search at a fixed 0.85 V, judged the moved lock voltage
against a fixed 0.45 to 1.25 V and extended the end slope past its sweep. The chip does
otherwise, and the bench now follows it:

- The logic parks the DAC at code 32 for every band search, which is VDD/2 (0.90, 0.855 and
  0.945 V at tt, slow and fast). The bench parks there for the drift cases and for the loop
  cases alike, and keeps the code whose park frequency is nearest the target.
- The window is the narrower of the pump's 0.45 to 1.25 V and the logic's lock window. The
  logic samples below with the DAC at code 17 and above with it at code 44, so its window
  runs from the DAC's output at code 17 plus the comparator's below threshold to its output
  at code 44 plus the above threshold. The bench reads these from the wincmp deck in the
  same run, with the deck's three levels moved to codes 17 and 44 and its transients left
  out.
- The tank is swept from 0.35 to 1.35 V, so a lock voltage up to about 0.1 V outside the
  window is simulated. A target beyond the frequency at a sweep end is printed as a
  shortfall in MHz and counted at the rail beyond that end (0 V or VDD). If the loop can
  lock at all, its lock voltage lies between that end and the rail, so the margin printed
  is never better than the truth.

Each drift case prints the calibration and move temperatures, the target, the code and its
park frequency, the lock voltage or the shortfall, and the distance to the nearer edge.
`loop.drift_margin` takes the window as arguments, and `loop.lock_window` picks it.

| figure | tt, committed cells (run 2) | tt (run 3) | slow (run 4) | fast (run 5) |
|---|---|---|---|---|
| park voltage (V) | 0.900 | 0.900 | 0.855 | 0.945 |
| logic window, code 17 + below to code 44 + above (V) | 0.4638 to 1.2516 | 0.4638 to 1.2516 | 0.4365 to 1.1938 | 0.4894 to 1.3116 |
| window used (V) | 0.4638 to 1.2500 | 0.4638 to 1.2500 | 0.4500 to 1.1938 | 0.4894 to 1.2500 |
| worst case | every case past the sweep: -40 to 125 C 31 to 37 MHz short at 0.35 V, 125 to -40 C 29 to 54 MHz short at 1.35 V | 125 to -40 C at 4.80 GHz, code 6, lock 1.048 V | 125 to -40 C at 4.90 GHz, code 1, lock 1.079 V | 125 to -40 C at 4.80 GHz, code 9, lock 1.041 V |
| drift_margin_mv | -550.00 (counted at the rails) | 202.47 | 114.41 | 209.22 |

The runs are those of the note "Jitter estimate from device noise" (section "Each band at
its own lock point, with the tail"): run 1 is the bench before this change at tt on the committed tree, run 2 the
same command after it, and runs 3 to 5 the three corners on the working tree's reworked tail
reference (vrbias and vco as they stood at 06:15 UTC on 22 December, not committed yet).
Run 1 printed -761.68 mV from lock voltages that it had extended to -0.312 and 1.896 V. On
the committed cells every moved case leaves the sweep, because their tail current rises with
temperature (the section above). With the reworked tail reference every case locks well
inside the window.
