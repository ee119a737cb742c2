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

Start the DAC's output filter at the parked code as well, or let the sleep run until the
filter has settled (several of its 1 us time constants) before the wake, and run
`make standby` again. Neither has been done yet; signoff/pending (standby_run) holds it.

## What the runs do show

- The search on transistors (dac, wincmp, lpf with the logic's RTL) finds the precharge and
  parks vctrl within 0.82 mV of lock at every corner.
- The logic's wake sequence runs as designed on the whole core: WAKE 39 ns after the pin,
  osc_en at once, the DAC released 267 ns later and the divider 20 ns after that, then
  ACQUIRE, at every corner.
- Standby power is 12.9, 11.4 and 19.9 mW at tt, slow and fast, of which the CML-to-CMOS
  buffers draw 11.7, 10.3 and 18.3 mW. With the oscillator off their AC-coupled,
  self-biased inverters rest at their switching point and conduct; the buffers have no
  enable. That is a design fault of the buffers, also in signoff/pending (standby_buffers).
