# CPU of the control logic's flow

The specification's CI aims at 30 minutes and the flow was given under 20 minutes of CPU.
The first runs of flow/flow.tcl on odilc_ctrl (5,291 kit cells after synthesis, 623 of them
flip-flops) took far more, almost all of it in routing.

| run | floorplan | threads | detailed route | CPU (min) | of which global route, detailed route | result |
|---|---|---|---|---|---|---|
| 3 | 50 % full, density 0.65 | 2 | stock | 49.7 | 7.7, 38.5 | routed clean, slow setup -0.145 ns |
| 4 | 50 % full, density 0.65 | 2 | pin access from the global route | 29.5 when it stopped | 7.4, 20.1 | crashed in the re-route after the antenna repair |
| 6 | 40 % full, density 0.50 | 1 | pin access from the global route, no repair after it | 23.1 | 5.8, 15.0 | routed clean, 4 antenna violations |
| flow bench, run 16 of the README | 40 % full, density 0.50 | 1 | as 6, with flow/post_drt.tcl | 36.6 | 5.7, 27.8 | every flow row met; 4 diodes added after the detailed route and routed again |
| flow bench in CI, run 18 of the README | as above | 1 | as above | 23.8 | | the same figures as run 16 |

Runs 3, 4 and 6 are scratch runs of `tclsh flow/flow.tcl DIR` under /usr/bin/time on this
machine, on the RTL of their day (runs 3 and 4 without the DAC field's read-back register).
The flow bench's run is `signoff sim signoff/odilc.toml flow`, its cpu_s figure, made while
CI and three standby runs shared the machine's eight cores: its detailed route's first
passes took 4.0 to 4.8 minutes each against 3.4 to 3.7 in run 6, so the same work costs
more CPU on a loaded machine.

Where the time went in run 3:

- The pin access of the kit's cells was worked out three times, 5 to 7 minutes each: by the
  global router, again by the detailed router, and again when the detailed router's own
  antenna repair added one diode and the stock script routed again.
- Each of the detailed router's first four passes took 3 to 6 minutes, from 3,325 conflicts
  after its first pass, most of them met1 shorts between neighbouring cells' pins.
- The second thread gave about 1.6 times the speed for its CPU: the pin access took 6:42 of
  CPU on two threads and 5:11 on one.

The flow now places the core 40 % full at a density of 0.50 (3,003 conflicts after the first
pass and 3.4 to 3.7 minutes a pass on one thread), hands the global route's pin access to
the detailed router (-no_pin_access), and runs on one thread. The stock antenna repair after
the detailed route re-routes with the router's own arguments, which with -no_pin_access
crashed on the new diode (run 4), so that repair is off in the stock script and
flow/post_drt.tcl does it, routing again with pin access only where a diode was added. The
antenna violations of run 6 were on the long nets from three cfg_addr pins to their input
buffers and on one internal net.

What is left is the detailed router's passes and the pin access, about 20 minutes
together on a quiet machine, plus 8.5 minutes when the antenna repair adds diodes (the
router works out pin access again for the whole design before it routes them). The flow
stays over the 20 minutes of CPU it was given (signoff/pending, flow_cpu). Fewer cells would cut both: most flip-flops hold the register port and the
calibration's counts, which do not change in lock.

The first version of flow/post_drt.tcl took repair_antennas's result as the count of
violations. It returns non-zero even when it finds none, so a scratch run routed again,
with a full pin access each time, after the violations were gone. The loop now asks
check_antennas, as the stock script does, and stops at zero.
