# Wake check read tank ripple on vctrl

## Symptom

The loop bench's wake_step_mv, the change of vctrl from the divider's release to the first
feedback edge, read 0.41 mV in a 200 ns run and 8.73 mV in the 1 us CI run, against the
3 mV of the wake_quiet row.

## Cause

vctrl carries about 17 mV peak to peak of ripple at the tank's harmonics, coupled through
the varactors' gates. The figure compared two instantaneous samples, so it read whatever
phase of the ripple each instant fell on. The detector was not pumping: the averaged control
voltage barely moves over the same interval.

## Fix

The bench compares the mean of vctrl over the 1 ns (about five tank periods) before each
instant. On the CI run's saved waveforms this gives 0.558 mV (0.36 mV with 0.5 ns windows,
0.95 mV with 2 ns windows).
