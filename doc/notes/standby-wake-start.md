# Standby runs: the sleep started with the DAC unsettled

## Symptom

The first `make standby` (run 17 of the README, doc/standby.md) gave relock times of 1.826,
2.339 and 1.206 us at tt, slow and fast against the model's 1.65, 1.97 and 1.26 us, and
first phase errors of -209, -173 and -276 ps after the divider's release. The search
segment of the same runs had parked vctrl within 0.27, 0.14 and 0.82 mV of its locked
value and held it there for 2.5 us.

## Cause

The sleep and wake deck (benches/standby_wake.sp) starts vctrl and C1 at the parked values
by .ic, but not the DAC's own output filter. The operating point leaves that filter far
below the parked voltage (why it solves there was not traced), and the park switch joins
vctrl to it from the start. In the tt run vctrl fell from 0.796 V to 0.225 V within 20 ns and came
back to about 0.63 V through the sleep, and C1 fell from 0.796 V to 0.637 V. The wake
therefore began about 160 mV below the parked voltage, which is what the first errors show.
The relock times above are those of a wake from that state, not from a parked DAC.

## Fix

The sleep and wake deck now starts the DAC's output filter at the parked voltage as well
(commit a2bfda0). In the next run (commit f9014c1, tt and slow) vctrl held 0.797 V asleep at
tt against 0.7997 V parked, so the park itself is settled.

## A second fault: the bias started with the wake

That run still woke badly: first errors of -1911, -2119 and -476 ps at tt and -1133, -2748
and +2272 ps at slow, vctrl pumped 571 mV at tt before the first feedback edge, and no
settled error by the end of the run at tt (relock 2.40 us at slow, with a final error of
71 ps). The tank was not running at the divider's release. The logic holds bias_en high in
every state but IDLE, but in the deck bias_en comes from the logic's bridge, which sits at 0
at the operating point, so the bias block started about 10 ns into the run. ib_vco then rises
through its 400 kHz filter (XRF and XCFG in vrbias) and reached only 1.5 uA of its 50.8 uA by
500 ns and 17.8 uA by 890 ns. The tail turned on at 688 ns at tt and 768 ns at slow, well
after the release at 503 ns, and the divider chain ran on without a tank. A deck of the whole
core with bias_en high from the operating point and the same logic timing released with a tank
at 4.7989 GHz and 0.97 V, and its first errors were -220.6 and -215.9 ps, inside the release
bench's window at tt.

The wake deck now holds the core's bias_en from a source, as the logic would have held it
through standby, sends the logic's own output to a dummy buffer, fails if the logic ever
enters IDLE, and fails unless the tank swings at least 0.3 V over the 20 ns before the
divider's release (commit 554e715). The asleep powers of the earlier runs were read while the
bias was still starting, so they are not standby figures either.

On the chip the bias is up long before any wake, but nothing bounds how long it takes from
bias_en: bias_startup reads the bias 5 us after a power-on ramp, and ib_vco takes 1 to 2 us
after bias_en. This matters only for IDLE to START, ahead of milliseconds of calibration.

## The fast corner's start runs

At fast the standby bench stops in the whole deck's start runs, before the search. Its
second start run released the divider 15 ps before an I edge (release error -574 ps, the
release window's early end at fast): tspc16's q1 toggled at +43 ps and back at +177 ps, and
the counter then ran one count ahead of the count that the bench pairs edges by, so the
divider latency could not be read. The loop bench runs its whole deck at tt only, so CI does
not meet this. The race at the release window's end is a circuit question for the release
path at fast; it has not been traced further.

## What the first runs (run 17) did show

- The search on transistors (dac, wincmp, lpf with the logic's RTL) finds the precharge and
  parks vctrl within 0.82 mV of lock at every corner.
- The logic's wake sequence runs as designed on the whole core: WAKE 39 ns after the pin,
  osc_en at once, the DAC released 267 ns later and the divider 20 ns after that, then
  ACQUIRE, at every corner.
- Standby power is 12.9, 11.4 and 19.9 mW at tt, slow and fast, of which the CML-to-CMOS
  buffers draw 11.7, 10.3 and 18.3 mW. With the oscillator off their AC-coupled,
  self-biased inverters rest at their switching point and conduct; the buffers have no
  enable. That is a design fault of the buffers, also in signoff/pending (standby_buffers).
