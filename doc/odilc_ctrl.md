# odilc_ctrl, the control logic

odilc_ctrl calibrates and supervises the loop. It runs on clk, the 75 MHz logic clock that
refbuf makes by halving the reference, and it learns the oscillator's frequency by counting
rising edges of div8 (the feedback clock divided by 8, 18.75 MHz in lock) over windows of
2^k clk cycles. In lock the count is exactly a quarter of the window for any reference, so
every target below is W/4. The RTL is in rtl/ and reads in Yosys with read_slang.

div8 is never used as a clock in the main logic. It passes a two-flop synchronizer and its
rising edges are found by comparing the last two samples. The one exception is the small
reference-loss monitor, which is clocked by div8 because it has to keep working when clk
stops.

## Cold start

After reset the sequencer leaves IDLE at once (enable resets to 1) and runs the calibration:

1. START: oscillator and bias on, divider running, pump off, DAC parked on vctrl at code 32
   (VDD/2). The first count waits 2^SETTLE_LOG2 cycles for vctrl to settle.
2. SEARCH: a binary search over band codes 0 to 16. Each probe settles for 64 cycles and
   counts over 2^SEARCH_LOG2 = 4096 cycles (one count is 4.69 MHz at the oscillator). The
   search keeps the probe whose count is nearest 1024, not the last one. Frequency falls with
   the code, so the search always probes the two adjacent codes whose counts bracket 1024,
   and the nearest code is one of them. Five probes cover the 17 codes.
3. PREDICT: the counts of two adjacent codes give the band step in counts, and SPAN (eighths
   of a DAC code per band step) turns the best code's count error into a first estimate of
   the lock position. An estimate outside the DAC's range is a failure at once.
4. TRIM: counts over 2^TRIM_LOG2 = 2^17 cycles (146 kHz a count) at two DAC codes 8 apart
   that straddle the estimate. Their difference D is the Kvco count difference.
5. SOLVE: the lock position in eighths of a code is interpolated from the two counts, and the
   pump code is the one whose (8 + code) x D is nearest KCONST. With the default 3456 this is
   the same rule as model/loop.py's pump_code with the design's 14 uA unit and 210 uA x
   150 MHz/V. If the lock position lies outside LOCK_LOW to LOCK_HIGH, or D is not positive,
   the sequencer goes to FAIL.
6. CLOSE: the DAC is parked at the lock position with the divider held in reset, then the
   DAC is released and the divider is released. refbuf enables the detector on the reference
   edge after the release, so that is when the pump starts steering.

Because vctrl is ratiometric to VDD through the DAC and the logic has no absolute reference,
the lock limits are DAC positions. The defaults (150 and 325 eighths, codes 18.75 and
40.625) keep every accepted lock voltage inside 0.5 to 1.2 V at any supply from 1.71 to
1.89 V. The price is a false cal_fail for lock voltages between 1.085 and 1.2 V at 1.71 V,
or between 0.5 and 0.554 V at 1.89 V. Only targets beyond the ends of the bank are affected,
because for targets inside 4.70 to 4.90 GHz the search leaves the lock within half a band step
of the park voltage on every plant case.

FAIL sets cal_fail, leaves the pump off and the DAC parked at code 32, and never reports
lock. With the full window sizes the calibration takes about 3.8 ms (see Results).

## Lock detection

ACQUIRE and LOCKED count over back-to-back windows of 2^LOCK_LOG2 = 2^14 cycles. In the
first half of each window the DAC (released from vctrl, so it only feeds the comparator) sits
at WINDOW low (code 17) and the logic samples below at the end of the half. In the second half
it sits at WINDOW high (code 44) and the logic samples above. The window comparator trips
14 mV beyond the DAC, so vctrl is inside the window when below is low at the low code and
above is low at the high code (0.464 to 1.252 V at 1.8 V).

Lock is declared after three windows in a row with a count within 4096 +-1 and vctrl inside
the window. Once locked, a count more than 4 off or vctrl outside the window clears lock, sets
the sticky loss-of-lock bit and returns to ACQUIRE.

## Reference loss

When the reference stops, clk stops with it and nothing in the clk domain can act. A flag in
the clk domain toggles every 8 clk cycles. The monitor samples it on div8 and, after eight
div8 cycles with no change, asserts stopped. The lock output is the clk-domain lock bit gated
by stopped, and the sticky ref_lost output is set at the same time. When the reference
returns, the clk domain sees stopped rise and starts a new calibration. ref_lost stays set
until it is written off in STATUS. With no reference at reset, the clk domain never leaves
reset values, so lock is never reported.

## Standby and wake

Standby is requested by the standby pin or by bit 1 of CONTROL. From ACQUIRE or
LOCKED:

1. COARSE: with the loop still closed, a 6-step successive approximation of the DAC against
   vctrl on the comparator's below output gives the code nearest vctrl.
2. FINE: the pump is turned off and the DAC is parked on vctrl, dithered in eighths of a code
   between two adjacent codes. A first-order accumulator spreads the upper code over the
   eight cycles, and the DAC's 10 kohm with C1 + C2 averages it. A binary search over the 16
   positions within one code of the coarse result counts div8 over 2^FINE_LOG2 = 2^17 cycles
   at each and keeps the position whose count is nearest W/4. That is the position where the
   oscillator runs at its locked frequency.
3. SLEEP: oscillator and pump off, divider held in reset, band and pump codes kept, and vctrl
   parked on the dithered DAC at the precharge position. The hold switch is never opened, so
   C1 stays on vctrl and the DAC holds both capacitors for as long as standby lasts.

On wake (standby released), WAKE turns the oscillator and the pump's bias on together, waits
WAKE_CYCLES = 4 cycles, releases the DAC, and releases the divider one cycle later. The
sequencer then goes straight to ACQUIRE, so neither calibration runs again. A standby request
during calibration goes to REST instead, which is the same power state with no codes to keep,
and the wake from REST is a cold start.

The fine part is not taken from the comparator. The window comparator trips half an LSB
either side of the DAC code, so its decisions cannot place vctrl finer than half an LSB
(doc/notes/logic-precharge-fine.md). Counting the oscillator instead makes the precharge land
where the loop will want vctrl, without the comparator's offset.

## States

| code | state | oscillator | pump_en | park | divider reset |
|---|---|---|---|---|---|
| 0 | IDLE | off | 0 | 1, code 32 | held |
| 1 | START | on | 0 | 1, code 32 | released |
| 2 | SEARCH | on | 0 | 1, code 32 | released |
| 3 | PREDICT | on | 0 | 1, code 32 | released |
| 4 | TRIM | on | 0 | 1, trim codes | released |
| 5 | SOLVE | on | 0 | 1, upper trim code | released |
| 6 | CLOSE | on | 1 | 1, lock position | held |
| 7 | ACQUIRE | on | 1 | 0 | released |
| 8 | LOCKED | on | 1 | 0 | released |
| 9 | FAIL | on | 0 | 1, code 32 | released |
| 10 | COARSE | on | 1 | 0 | released |
| 11 | FINE | on | 0 | 1, dithered | released |
| 12 | SLEEP | off | 0 | 1, precharge | held |
| 13 | WAKE | on | 1 | 1 for 4 cycles, then 0 | held, then released |
| 14 | REST | off | 0 | 1, code 32 | held |

bias_en and cmp_en are high in every state but IDLE. hold is always low.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | logic clock, reference / 2 |
| rst_n | in | 1 | asynchronous reset, active low |
| div8 | in | 1 | feedback clock / 8, sampled and counted |
| above, below | in | 1 each | window comparator, vctrl above the DAC + 14 mV, below the DAC - 14 mV |
| standby | in | 1 | standby request, synchronized |
| cfg_addr | in | 4 | register address |
| cfg_wdata | in | 16 | write data |
| cfg_we | in | 1 | write enable, sampled on clk |
| cfg_rdata | out | 16 | read data of cfg_addr, combinational |
| band | out | 16 | thermometer band code, code k sets bits 0 to k-1 |
| pump | out | 4 | pump current code, Icp = (8 + code) x Iu |
| dac | out | 6 | DAC code |
| park | out | 1 | DAC joined to vctrl |
| hold | out | 1 | opens the C1 switch; always 0 |
| pump_en | out | 1 | pump bias and output stage on |
| osc_en | out | 1 | oscillator and CML divider on |
| bias_en | out | 1 | vrbias on |
| cmp_en | out | 1 | window comparator on |
| div_rst_req | out | 1 | holds the dividers in reset; refbuf releases them on a reference edge |
| lock | out | 1 | in lock and clk running |
| ref_lost | out | 1 | sticky, the reference stopped for 8 div8 cycles |
| cal_done | out | 1 | calibration completed, kept through standby |
| cal_fail | out | 1 | calibration failed; the pump stays off |

## Registers

All registers are 16 bits. A write takes effect on the clk edge where cfg_we is high; a
read returns the addressed register combinationally.

| address | name | access | bits | reset |
|---|---|---|---|---|
| 0 | CONTROL | rw | 0 enable, 1 standby, 2 recalibrate (write 1, reads 0), 3 band override, 4 pump override | 0x0001 |
| 1 | BAND | rw | 4:0 read: band code on the output; write: override value, clamped to 16 | 8 |
| 2 | PUMP | rw | 3:0 read: pump code on the output; write: override value | 7 |
| 3 | DAC | r | 5:0 DAC code now, 15:7 precharge position in eighths of a code | 0x8020 |
| 4 | STATUS | r, w1c | 0 lock, 1 sticky loss of lock (write 1 clears), 2 ref_lost (write 1 clears), 3 cal_done, 4 cal_fail, 11:8 state | 0 |
| 5 | COUNT | r | last count, saturated at 0xffff | 0 |
| 6 | KVCO | r | Kvco count difference D of the last trim | 0 |
| 7 | PREDICT | r | lock position of the last trim in eighths of a code, signed | 256 |
| 8 | KCONST | rw | pump constant for (8 + code) x D, D scaled to a 2^17 window | 3456 |
| 9 | LOCK_LOW | rw | 8:0 lowest accepted lock position, eighths | 150 |
| 10 | LOCK_HIGH | rw | 8:0 highest accepted lock position, eighths | 325 |
| 11 | WINDOW | rw | 5:0 low code, 13:8 high code of the lock window check | 0x2c11 |
| 12 | SPAN | rw | 7:0 eighths of a DAC code per band step, for the first estimate | 80 |

With the band override set, the search is skipped and the trim straddles code 32; with the
pump override set, the pump output comes from PUMP while the trim still runs and checks the
lock limits.

## Parameters

| parameter | default | meaning |
|---|---|---|
| SEARCH_LOG2 | 12 | band search window, 4096 cycles |
| TRIM_LOG2 | 17 | gain trim window |
| LOCK_LOG2 | 14 | lock window |
| FINE_LOG2 | 17 | fine precharge window |
| SETTLE_LOG2 | 10 | wait after a DAC move |
| WAKE_CYCLES | 4 | oscillator start before the DAC is released |

## Testbench

tb/test_odilc.py runs the RTL in Icarus under cocotb (pinned in requirements.txt) and closes
its loops around model/plant.py. The plant has straight tuning lines in band code and vctrl
with negative gain following f^3 across the bands, the DAC as VDD x code / 64 through 10 kohm
into the filter (R1 12 kohm, C1 30 pF, C2 1.5 pF), a sampled phase-domain loop with a pump of
(8 + code) x 14 uA and a detector that saturates at one reference period, and the divider
chain giving div8 at f_vco / 256. tb/odilc_tb.sv holds the parts that need event timing: the
clk and div8 sources at the periods the plant sets, and the window comparator at the DAC's
ideal voltage +-14 mV against the plant's vctrl. The plant reads the DAC's average over each
64-cycle step, so a dithered DAC charges the filter to its mean.

Each case names a plant file under tests/cases (tuning lines at tt, slow and fast, taken
from the osc bench's band edges) and a build of window sizes. The real build uses the
design's sizes; the short build (trim and fine 2^15, lock 2^12) and the quick build (search
2^10, trim 2^13, lock 2^10, fine 2^12, settle 2^8) save CPU time.

| case | build | what is checked |
|---|---|---|
| cold_480_tt_real | real | DAC parked at 32 with the pump off at start-up, band nearest 1024, pump code by the model's rule, lock at the plant's lock voltage, count 4096 +-1, lock held |
| standby_480_tt_real | real | as above, then standby: codes kept, oscillator and pump off, divider held, vctrl in standby within 3 mV of its locked value after 20 us, the wake order, no calibration on wake, lock regained |
| cold_470_tt, cold_480_tt, cold_490_tt | short | cold start to lock at 4.70, 4.80 and 4.90 GHz |
| cold_470_slow, cold_490_slow, cold_470_fast, cold_490_fast | short | the same on the slow and fast tuning lines |
| unreachable_420, unreachable_550 | short | targets below and above every band: cal_fail, pump never on, lock never reported |
| reference_lost | short | lock cleared 8 to 14 div8 cycles after the reference stops, ref_lost set and sticky, relock after the return, sticky bits cleared by a write |
| standby_480_tt_offset | short | standby and wake with both comparator trip points 8 mV low (DAC + 6 mV and DAC - 22 mV), 6 mV allowed |
| standby_470_slow | short | standby and wake on the slow lines at 1.71 V, 6 mV allowed |
| end_band*_* | short | the DR-10 end-band counts below |
| no_reference | quick | 20 us with no clock after reset: outputs known, no lock, pump and oscillator off; then a late reference and a normal lock |
| register_write | quick | writes during the search leave it alone, recalibrate during the trim restarts it, overrides |
| reset_every_state | quick | reset injected in each of the 15 states: reset values on every output, a new start, relock after reset in LOCKED and SLEEP |

The end-band cases put the count of band 16 at the park voltage 5, 7 or 9 counts above 1024,
and that of band 0 the same below, at 1.71 and 1.89 V. The bench requires cal_fail whenever the
plant's lock voltage is outside 0.5 to 1.2 V or more than 3 eighths outside the lock limits,
and forbids it more than 3 eighths inside them.

benches/logic.py runs the cases and the reset test, tb/odilc_reset_tb.sv, which counts
unknown output bits at every register address after reset with no clock, with div8 alone,
while running, after resets during operation and after the clock stops. It prints
logic.failures, logic.cases, logic.checks, logic.unknown_outputs and logic.cpu_s.

## Results

From one run of `signoff sim signoff/odilc.toml logic --corner tt`, on the plant model: 29
cases ran with 326 checks and no failure, the reset test found no unknown output bit in 208
checks, and the bench took 198.5 s of CPU. In the real-size cold start at 4.80 GHz the
calibration ended 3.83 ms after reset and lock was reported at 4.70 ms (the bench polls every
64 cycles, 0.85 us), on band 8 with pump code 6.

| standby case | vctrl in lock (V) | vctrl after 20 us of standby (V) | precharge (eighths) |
|---|---|---|---|
| standby_480_tt_real | 0.87909 | 0.87891 | 250 |
| standby_480_tt_offset | 0.87909 | 0.87891 | 250 |
| standby_470_slow | 0.96250 | 0.95854 | 287 |

The end-band cases, with the plant's lock voltage and its DAC position against the limits of
150 and 325 eighths:

| supply (V) | end band | count offset | lock (V) | position (eighths) | cal_fail |
|---|---|---|---|---|---|
| 1.71 | 16 | +5 | 1.0265 | 307.3 | 0 |
| 1.71 | 16 | +7 | 1.0950 | 327.9 | 1 |
| 1.71 | 16 | +9 | 1.1635 | 348.4 | 1 |
| 1.71 | 0 | -5 | 0.7390 | 221.3 | 0 |
| 1.71 | 0 | -7 | 0.6927 | 207.4 | 0 |
| 1.71 | 0 | -9 | 0.6465 | 193.6 | 0 |
| 1.89 | 16 | +5 | 1.1152 | 302.1 | 0 |
| 1.89 | 16 | +7 | 1.1836 | 320.6 | 0 |
| 1.89 | 16 | +9 | 1.2520 | 339.2 | 1 |
| 1.89 | 0 | -5 | 0.8278 | 224.2 | 0 |
| 1.89 | 0 | -7 | 0.7814 | 211.7 | 0 |
| 1.89 | 0 | -9 | 0.7351 | 199.1 | 0 |

The two cases at 1.71 V with band 16 at +7 and +9 counts fail although their lock voltages
are under 1.2 V, which is the cost of limits that hold at both supplies
(doc/notes/logic-cal-fail-limits.md). Band 0 never comes near the lower limit with these
tuning lines, because the gain is highest there.

With the search kept on its last probe instead of the nearest count
(tests/faults/logic_search_last_code.patch), the same bench run by hand on a patched copy
reported 26 failed checks in 29 cases.

Not done yet: the OpenROAD flow of the block, and a run of the standby sequence on
transistors.
