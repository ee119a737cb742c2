# The lock check stepped the DAC under the comparator

## Symptom

In ACQUIRE and LOCKED the logic checks vctrl against the window by setting the DAC to WINDOW
low (code 17) for the first half of every lock window and to WINDOW high (code 44) for the
second. The DAC's filtered output therefore jumped 0.76 V twice a window under the window
comparator. A review run of dac, wincmp and lpf at tt, with vctrl stepped by +2.42 mV and back,
put about 79 fC of each jump on vctrl, which is about 5.3 ps of phase error in the locked loop
twice every 218 us by the review's model estimate. The wake had a smaller step of the same kind:
the DAC went from the parked precharge code to the window code on the cycle the divider was
released.

## Cause

The comparator's vctrl-side input pair couples the other input's move onto vctrl. The charge
is set by the size of the move, and a step of 27 codes through the DAC's 1 us filter delivers
all of it within a few us, faster than the loop can answer without a phase error.

## Fix

The DAC now glides. A ramp register holds its position in sixteenths of a code (the format of
the precharge), and the dither turns it into codes exactly as it does the precharge. In ACQUIRE
and LOCKED the ramp moves one sixteenth toward the half's window code every 2^(LOCK_LOG2 - 10)
logic cycles, on the last cycle of a dither period. A half is checked only when the ramp has
sat on its code for 2^(LOCK_LOG2 - 4) cycles by the half's end, and otherwise gives no outside
flag. Outside the closed loop the ramp follows the DAC's own position, so ACQUIRE after a wake
starts on the parked dither's code and the release sees no step.

The same charge now arrives as 432 steps of a sixteenth (1.76 mV at 1.8 V), each spread by the
DAC's filter, over 92 us. That is a current of about 0.9 nA, which the loop carries as a static
error of about 0.03 ps (0.9 nA over the pump's 210 uA, times 6.67 ns). That estimate took the
charge as spread evenly. On transistors it is not: the lockcheck bench gives 4.49 fC in the
worst 1 us at tt against 65.5 fC for the jump, a peak of 6.1 nA, over its row's 3 fC (design
note lock-check-charge).

## Rate

With the design's 2^14-cycle window we take a sixteenth every 16 cycles. The 27 codes between
the window's ends then take 6912 of a half's 8192 cycles and leave 1280 cycles on the code,
more than the 1024 that the check waits. The settle wait is 13.7 us, long against the DAC's
1 us filter, like the precharge's 768-cycle wait after a 32-code step. The next slower rate,
32 cycles a step, would not reach the far code within a half. At 16 cycles every dither period
holds one position, so the DAC's mean over each period is exactly the ramp and changes the
codes the same way as the precharge hold, whose glitch offset was measured with that waveform.

The cost is that WINDOW's two codes must stay within 27 codes of each other. A wider window
leaves halves unchecked, and the loop can then only lose lock on its count.

## Cases

lock_check_glide follows one whole lock window in lock in the design's build: the DAC code never
moved more than one code between cycles, the position moved at most a sixteenth a dither period,
each half reached its code 6907 cycles after the half began, held it 1284 cycles and was
checked, and lock held throughout. wake_no_jump_475_tt and every standby case check that the
DAC's code in ACQUIRE's first cycle equals the parked dither's at that phase and that the code
never moves more than one code a cycle across the wake. In band_drift_down_3 the checked halves
still find vctrl outside, and ACQUIRE gives up 2.0 windows after the loss and searches the bands
again. All 36 cases pass in `signoff sim signoff/odilc.toml logic`.
