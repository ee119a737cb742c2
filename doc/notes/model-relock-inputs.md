# Relock from measured inputs

The relock row is computed by the model bench at each corner from the loop after gain
trim and three errors at the moment the loop closes on wake. Each input is taken from a
block deck that the bench runs at the same corner, with the corner's header and cells in
front of it, and the bench prints where each one came from.

| input | deck and figure | used as |
|---|---|---|
| release error | benches/release.sp: release_early_ps, release_late_ps | the larger magnitude of the two |
| C1 error | benches/wincmp.sp and benches/dac.sp: precharge_err_* in mV | the largest magnitude |
| wake time | benches/cp.sp: wake_ns, and the oscillator bench's start-up run (90 % of the final swing after osc_en) | the largest of the two and the logic's wake wait (20 logic cycles, 267 ns) |
| pump current | benches/cp.sp: icp_ua at .param code and .param vout | Icp at the trimmed code and the lock voltage |
| R1, C1, C2 | benches/lpf.sp: r1_kohm, c1_pf, c2_pf | the filter as vctrl sees it |
| C2 as vctrl sees it | lpf, settle_osc.sp (varactor gates), vctrl_load.sp (pump, DAC switch, comparator, wiring) | the sum |

A deck that is not in the tree leaves the old allowance in place (release 0.25 ns, 3 mV
on C1, 0.1 us of pump wake or of start-up, Icp from (8 + code) x 14 uA x VDD/1.8 V x
12 kohm/R1), and the bench names it as an allowance in its output. The loop delay (4.3 ns)
is still an allowance in the model bench. The loop bench measures its parts (divider
latency from the tank to the feedback edge, and the detector's reference-to-UP delay) in
its own runs, which the model bench does not run.

Relock is the time of the first reference edge after the last one whose error exceeds
1 degree of the 2.4 GHz clock (1.157 ps), worst over the signs of the release and
capacitor errors, plus the wake time.
