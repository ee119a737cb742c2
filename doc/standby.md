# Standby and wake on transistors

This page holds the figures of the standby bench (benches/standby.py, configuration
benches/standby.toml), which runs the control logic's RTL in Icarus inside ngspice (d_cosim)
around the transistor blocks. It is written by `make standby` and is not part of CI.

The precharge search lasts about 124 us of logic time, far beyond what the whole core can
simulate at a 5 ps step, so the run is split in two.

1. The search runs the RTL with the transistor dac, wincmp and lpf, with the filter's
   capacitors holding vctrl at the corner's lock voltage. The pump and the oscillator are not in
   this deck: the loop is locked during the search, so vctrl stands still. The comparator's input
   pair kicks vctrl by a few mV as the DAC's filtered output swings, which the locked loop would
   pull back, so while the logic enables the pump a 12 kOhm switch (R1's impedance level) ties
   vctrl to the lock voltage in the loop's place, as the precharge bench does. The logic runs on a
   75 MHz clock inside the digital simulation, not on the transistor refbuf, because with the
   refbuf clocking it the deck needed about 14 000 time points and 150 to 250 s of CPU a
   microsecond on this machine, about 6 to 9 hours for the search. The logic starts in LOCKED,
   the standby pin rises, and the run ends in SLEEP with the precharge code and vctrl parked on
   the DAC.
2. Sleep and wake run the whole transistor core with the RTL. A wrapper (tb/odilc_standby_cosim.sv)
   forces the state to SLEEP and the band, pump and precharge codes through reset, then releases
   them, so the RTL itself is unchanged. The band and the lock voltage come from the loop bench's
   calibration runs at the corner, the pump code from its gain, and vctrl and C1 start where the
   search parked them. The run sleeps for one dither period (where the standby power is read),
   then the pin drops and the logic wakes the oscillator, waits its wake cycles (the WAKE register,
   12 at reset), releases the DAC and the divider and closes the loop, at a 5 ps maximum step.

Relock is defined as in the model's relock row: the time from the wake request to the first
feedback edge after which every phase error stays within 1 degree of 2.4 GHz (1.157 ps) of the
final phase, here the mean of the run's last ten comparisons. The standby power is the mean of
every core supply over one dither period while asleep, without the logic's own power; the
standby_power bench gives the whole figure, with the logic's gate netlist.

## Results

The runs were made by `make standby` on the tree of commit 3c359dd at tt and fast and commit 78f6de3 at slow (its own signoff sim), with the wake segments still running at 14:50 UTC, one `signoff sim` of
benches/standby.toml at tt, slow and fast side by side. The model's relock is the model
bench's at the same corner (run 28 of the README). A cell reads "not reached" where the run
failed or had not printed that figure.

| corner | band | pump | precharge (LSB) | vctrl locked (V) | vctrl parked (V) | standby power (uW) | relock (us) | model relock (us) | first error (ps) | vctrl move at release (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 7 | 3 | 28.4375 | 0.7996 | 0.7997 | not reached | not reached | 1.62 | not reached | not reached | not reached |
| slow | 4 | 3 | 28.3750 | 0.7596 | 0.7592 | not reached | not reached | 1.95 | not reached | not reached | not reached |
| fast | 10 | 5 | 28.3750 | 0.8370 | 0.8374 | not reached | not reached | 1.22 | not reached | not reached | not reached |

Failures:

- tt: no CPU time printed: the run was still going when this page was written, or was stopped
- slow: no CPU time printed: the run was still going when this page was written, or was stopped
- fast: no CPU time printed: the run was still going when this page was written, or was stopped
