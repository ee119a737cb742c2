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
   (VDD/2). The first count waits SETTLE_CYCLES = 3072 cycles (41 us) for vctrl to settle,
   because the parked DAC charges C1 + C2 through about 100 kohm.
2. SEARCH: a binary search over band codes 0 to 16. Each probe settles for 64 cycles and
   counts over 2^SEARCH_LOG2 = 4096 cycles (one count is 4.69 MHz at the oscillator). The
   search keeps the probe whose count is nearest 1024, not the last one. Frequency falls with
   the code, so the search always probes the two adjacent codes whose counts bracket 1024,
   and the nearest code is one of them. Five probes cover the 17 codes.
3. PREDICT: the counts of two adjacent codes give the band step in counts, and SPAN (eighths
   of a DAC code per band step) turns the best code's count error into a first estimate of
   the lock position. An estimate outside the DAC's range is a failure at once.
4. TRIM: counts over 2^TRIM_LOG2 = 2^17 cycles (146 kHz a count) at two DAC codes 8 apart
   that straddle the estimate, each after the same 3072-cycle wait. Their difference D is the
   Kvco count difference.
5. SOLVE: the lock position in eighths of a code is interpolated from the two counts, and the
   pump code is the one whose (8 + code) x D is nearest KCONST. With the default 3456 this is
   the same rule as model/loop.py's pump_code with the design's 14 uA unit and 210 uA x
   150 MHz/V. If the lock position lies outside LOCK_LOW to LOCK_HIGH, or D is not positive,
   the sequencer goes to FAIL. A pump code of 0 or 15, where the oscillator's gain lies
   outside what the code can set and the bandwidth follows that gain, sets bit 5 of STATUS.
6. CLOSE: the DAC is parked at the lock position (dithered in eighths, as below) with the
   divider held in reset for 3072 cycles, then the DAC is released and the divider is
   released. The pump has been on for the whole wait. refbuf enables the detector on the
   reference edge after the release, so that is when the pump starts steering.

Because vctrl is ratiometric to VDD through the DAC and the logic has no absolute reference,
the lock limits are DAC positions. The defaults (150 and 325 eighths, codes 18.75 and
40.625) keep every accepted lock voltage inside 0.5 to 1.2 V at any supply from 1.71 to
1.89 V. The price is a false cal_fail for lock voltages between 1.085 and 1.2 V at 1.71 V,
or between 0.5 and 0.554 V at 1.89 V. Only targets beyond the ends of the bank are affected,
because for targets inside 4.70 to 4.90 GHz the search leaves the lock within half a band step
of the park voltage on every plant case.

FAIL sets cal_fail, leaves the pump off and the DAC parked at code 32, and never reports
lock. With the full window sizes the calibration takes about 3.9 ms (see Results).

## Lock detection

ACQUIRE and LOCKED count over back-to-back windows of 2^LOCK_LOG2 = 2^14 cycles. In the
first half of each window the DAC (released from vctrl, so it only feeds the comparator
through its own filter) is taken to WINDOW low (code 17) and the logic samples below at the end
of the half. In the second half it is taken to WINDOW high (code 44) and the logic samples
above. The window comparator trips 14 mV beyond the DAC's output, so vctrl is inside the window
when below is low at the low code and above is low at the high code (0.464 to 1.252 V at 1.8 V).

The DAC glides between the two codes instead of stepping, because a 27-code step under the
comparator puts about 79 fC on vctrl through the comparator's input pair (design note
logic-lock-check-glide). A ramp register holds the DAC's position in sixteenths of a code, and
the dither turns it into codes as it does the precharge. The ramp moves one sixteenth toward
the half's code (16 x WINDOW low in the first half, 16 x WINDOW high in the second) every
2^(LOCK_LOG2 - 10) cycles, on a clock edge where the low bits of the dither phase are all ones.
That is 16 cycles in the design, so every dither period holds one position, and 27 codes take
6912 of the half's 8192 cycles. The code on the dac port then never changes by more than one
between cycles. The cycles between two windows already aim at the low code.

A half is checked only when the ramp has sat on its code for the 2^(LOCK_LOG2 - 4) cycles
before the half's end (1024 cycles, 13.7 us, long against the DAC filter's 1 us). A half that
ends earlier gives no outside flag, so WINDOW's two codes must lie within 27 codes of each other
for every half to be checked. Outside ACQUIRE and LOCKED the ramp follows the DAC's own position
every cycle (the precharge, or the trial position in COARSE and FINE). ACQUIRE therefore starts
from the parked precharge after CLOSE and WAKE, and from the search position when a standby is
released during the edge search, and the DAC shows no step at the release. From LOCKED back to
ACQUIRE the ramp simply continues. Reset sets it to code 32.

For example, after a wake at 4.75 GHz on the tt plant the precharge was 539 sixteenths (code
33 + 11/16). ACQUIRE's first cycle put out code 33, the parked dither's code at that phase, and
the ramp then took 267 steps of 4 cycles (the short build) down to 272 sixteenths.

Lock is declared after three windows in a row with a count within 4096 +-1 and vctrl inside
the window. Once locked, a count more than 4 off or vctrl outside the window clears lock, sets
the sticky loss-of-lock bit and returns to ACQUIRE. ACQUIRE gives up after 12 windows without
lock (2.6 ms at the design's window size), or at once after two windows in a row with vctrl
outside the window, and searches the bands again with the sticky bit kept and cal_done
cleared; if it gives up a second time before lock, the sequencer goes to FAIL (cal_fail, pump
off, DAC parked). A lock, a recalibrate write, a reference that returns or a reset clears
that second chance (design note logic-acquire-exit).

Every count is started by the sequencer, and a start aborts the count in progress. A count
that ends on the edge where a new start is taken still raises done for one cycle, so the
sequencer takes a done only when it did not start a count on that edge (count_ready). Without
that, a recalibrate written when the lock counter's timer read 2 gave SEARCH the finished lock
window's count as its first probe, and the search ended a band off (design note
logic-restart-count).

## Reference loss

When the reference stops, clk stops with it and nothing in the clk domain can act. A flag in
the clk domain toggles every 8 clk cycles. The monitor samples it on div8 and, after eight
div8 cycles with no change, asserts stopped. The lock output is the clk-domain lock bit gated
by stopped, and the sticky ref_lost output is set at the same time. When the reference
returns, the clk domain sees stopped rise and starts a new calibration. ref_lost stays set
until it is written off in STATUS. With no reference at reset, the clk domain never leaves
reset values, so lock is never reported.

## Standby and wake

Standby is requested by the standby pin or by bit 1 of CONTROL. From ACQUIRE or LOCKED the
sequencer first finds the precharge with the loop still locked, using the window comparator
against the DAC's own output. The dac cell filters its output (about 100 kohm into 10 pF,
1 us) ahead of both the comparator and the park switch, so a dithered code reaches the
comparator as a steady voltage between two codes, and with the park switch open the
comparator compares it with the real locked vctrl.

A position in eighths, k + m/8, puts code k + 1 on the first m cycles of every 8 and code k
on the rest. Every step sets a position, waits, and samples above or below once at the end
of the wait.

| state | steps | what is found | positions tried | kept when | wait (cycles) |
|---|---|---|---|---|---|
| COARSE | 1 to 6 | last code under the upper edge | binary over codes 0 to 63 | above = 1 | 768 |
| FINE | 7 to 9 | upper edge A in eighths | A + 4/8, then 2/8, 1/8 | above = 1 | 512 |
| FINE | 10 to 14 | lower edge B, up to 4 codes above A | B + 16/8, then 8/8, 4/8, 2/8, 1/8, from B = A | below = 0 | 512 |
| CENTRE | | hold at (A + B)/2 + 1/16 | | | 512 |

The hold is in sixteenths. For an odd sixteenth, 16k + 2m + 1, code k + 1 is on for m + 1
cycles in one 8-cycle period and m in the next, so the hold switches codes as often as the
search did and the DAC's glitch offset weighs the same in both. After the CENTRE wait the
sequencer goes to SLEEP: oscillator and pump off, divider held in reset, band and pump codes
kept, and the park switch joins the DAC to vctrl. The hold switch is never opened, so C1
stays on vctrl and the DAC holds both capacitors for as long as standby lasts. The search
takes 9216 cycles (123 us).

The thresholds sit about 14 mV either side of the DAC's output, and that half-width moves
with temperature (about 12 mV at fast and 18 mV at slow). A lies about one half-width under
vctrl and B one half-width over it, so their mean drops the half-width. Both round down to an
eighth, so the mean lies up to an eighth low, and the added sixteenth centres the rounding at
+-1/16 LSB. A centre offset of the comparator, where both edges move the same way, is not
removed. It moves the precharge by the same amount, and the cmp_centre row bounds it.

For example, in standby_480_tt_real vctrl was 0.87909 V in lock at 1.8 V, where an eighth is
3.516 mV. The upper edge (vctrl - 14 mV) lies at 246.07 eighths and the lower edge
(vctrl + 14 mV) at 254.03, so A is 246 and B is 254. The hold is then 501 sixteenths,
0.88066 V, which is the position that the bench read back from the DAC register.

On wake (standby released), WAKE turns the oscillator and the pump on together and keeps the
DAC parked and the divider held for the number of cycles in the WAKE register. It then
releases the DAC and requests the divider's release one cycle later, and refbuf enables the
detector on the next reference edge. The wait must cover the pump's wake (the cp_wake row
allows 155 ns, and the pump takes 148 ns at slow in run 28 of the README, 151 ns before its replica follower) and the oscillator's start-up with its
varactor bias (under 100 ns), so it resets to 12 cycles. That is 160 ns at 4.80 GHz and
156.7 ns at 4.90 GHz, where the logic clock is fastest. 11 cycles would give 146.7 ns at
4.80 GHz, short of the pump's wake at slow, and a value under 12 written to WAKE breaks the
rule. Every cycle taken off the wait comes straight off relock, which is counted from the
wake request. The sequencer then goes straight to ACQUIRE,
so neither calibration runs again (see the note "Wake waits for the pump and the
oscillator").

A standby released during COARSE, FINE or CENTRE returns to ACQUIRE at once, because the
loop never opened. A standby request during calibration goes to REST instead, which is the
same power state with no codes to keep, and the wake from REST is a cold start.

### Clock in standby

In SLEEP most of the logic holds still, so the sequencer, the ramp, the counter and the
divider take their clock through a latch-based gate (rtl/odilc_clock_gate.sv, which is the
kit's sky130_fd_sc_hd__dlclkp_1 in synthesis and a latch and an AND in simulation). That is
539 of the 656 flip-flops. The dither counter, the DAC read-back, the register port, the
synchronizers, the flag counter and the reference-loss monitor stay on clk, so the DAC keeps
dithering and a write to CONTROL or a change on the standby pin is seen as before.

The gate is open in every state but SLEEP. In SLEEP it also opens while the lock window that
was running at the standby request is still being counted, and on every condition that makes
the sequencer write a register there: standby released, enable cleared, a recalibration, a
reference stop and a clear of the lost bit. Every term of the enable comes from a flip-flop
on clk, and the gate's latch is transparent only while clk is low, so the gated clock cannot
glitch. The sequencer therefore sees exactly the edges it saw without the gate, and a wake
costs no cycle: SLEEP goes to WAKE on the first edge after standby_req falls, as before.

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
| 10 | COARSE | on | 1 | 0, search codes | released |
| 11 | FINE | on | 1 | 0, dithered edge positions | released |
| 12 | SLEEP | off | 0 | 1, hold position | held |
| 13 | WAKE | on | 1 | 1 for WAKE cycles, then 0 | held, then released |
| 14 | REST | off | 0 | 1, code 32 | held |
| 15 | CENTRE | on | 1 | 0, hold position | released |

bias_en and cmp_en are high in every state but IDLE. hold is always low.

## Ports

| port | direction | width | function |
|---|---|---|---|
| clk | in | 1 | logic clock, reference / 2 |
| rst_n | in | 1 | asynchronous reset, active low |
| div8 | in | 1 | feedback clock / 8, sampled and counted |
| above, below | in | 1 each | window comparator, vctrl above the DAC's filtered output + 14 mV, below it - 14 mV |
| standby | in | 1 | standby request, synchronized |
| cfg_addr | in | 4 | register address |
| cfg_wdata | in | 16 | write data |
| cfg_we | in | 1 | write enable, sampled on clk |
| cfg_rdata | out | 16 | read data of cfg_addr, combinational |
| band | out | 16 | thermometer band code, code k sets bits 0 to k-1 |
| pump | out | 4 | pump current code, Icp = (8 + code) x Iu |
| dac | out | 6 | DAC code |
| park | out | 1 | DAC output joined to vctrl |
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
| 3 | DAC | r | 5:0 DAC code of the previous clock, 15:6 precharge position in sixteenths of a code | 0x8020 |
| 4 | STATUS | r, w1c | 0 lock, 1 sticky loss of lock (write 1 clears), 2 ref_lost (write 1 clears), 3 cal_done, 4 cal_fail, 5 pump code at 0 or 15 after calibration, 11:8 state | 0 |
| 5 | COUNT | r | last count, saturated at 0xffff | 0 |
| 6 | KVCO | r | Kvco count difference D of the last trim | 0 |
| 7 | PREDICT | r | lock position of the last trim in eighths of a code, signed | 256 |
| 8 | KCONST | rw | pump constant for (8 + code) x D, D scaled to a 2^17 window | 3456 |
| 9 | LOCK_LOW | rw | 8:0 lowest accepted lock position, eighths | 150 |
| 10 | LOCK_HIGH | rw | 8:0 highest accepted lock position, eighths | 325 |
| 11 | WINDOW | rw | 5:0 low code, 13:8 high code of the lock window check, at most 27 codes apart; the DAC glides between them | 0x2c11 |
| 12 | SPAN | rw | 7:0 eighths of a DAC code per band step, for the first estimate | 80 |
| 13 | WAKE | rw | 7:0 logic cycles from osc_en and pump_en to the DAC's release on wake | 12 |

With the band override set, the search is skipped and the trim straddles code 32; with the
pump override set, the pump output comes from PUMP while the trim still runs and checks the
lock limits.

## Parameters

| parameter | default | meaning |
|---|---|---|
| SEARCH_LOG2 | 12 | band search window, 4096 cycles |
| TRIM_LOG2 | 17 | gain trim window |
| LOCK_LOG2 | 14 | lock window; the lock check's DAC steps every 2^(LOCK_LOG2 - 10) cycles (1 to 16) and settles 2^(LOCK_LOG2 - 4) |
| SETTLE_CYCLES | 3072 | wait after a parked DAC move, before a count or the loop's release |

## Testbench

tb/test_odilc.py runs the RTL in Icarus under cocotb (pinned in requirements.txt) and closes
its loops around model/plant.py. The plant has straight tuning lines in band code and vctrl
with negative gain following f^3 across the bands, the DAC as VDD x code / 64 through
100 kohm into its own 10 pF, a 2 kohm park switch from that node to vctrl, the loop filter
(R1 12 kohm, C1 30 pF, C2 1.5 pF), a sampled phase-domain loop with a pump of (8 + code) x
14 uA and a detector that saturates at one reference period, and the divider chain giving
div8 at f_vco / 256. tb/odilc_tb.sv holds the parts that need event timing: the clk and div8
sources at the periods the plant sets, and the window comparator, which trips when vctrl is
more than the upper edge over the DAC's filtered output (above) or more than the lower edge
under it (below). The edges are the half-width (14 mV) plus and minus a centre offset (0),
and a case can set either. The plant reads the DAC's average over each 64-cycle step, so a
dithered DAC charges its filter to the mean.

Each case names a plant file under tests/cases (tuning lines at tt, slow and fast, taken
from the osc bench's band edges) and a build of window sizes. The real build uses the
design's sizes, and the short build (trim 2^15, lock 2^12) and the quick build (search
2^10, trim 2^13, lock 2^10) save CPU time. Every build keeps the 3072-cycle settling wait
and the precharge waits, because the plant's filters set them.

| case | build | what is checked |
|---|---|---|
| cold_480_tt_real | real | DAC parked at 32 with the pump off at start-up, band nearest 1024, pump code by the model's rule, lock at the plant's lock voltage, count 4096 +-1, lock held |
| standby_480_tt_real | real | as above, then standby: COARSE, FINE, CENTRE and SLEEP in that order, oscillator and pump off and divider held in SLEEP, codes kept, hold within 1/16 LSB + 0.5 mV of vctrl less the centre offset, C1 and vctrl within 8 mV of the locked vctrl after 40 us, WAKE at 12 after reset, oscillator and pump on in the same cycle, the DAC released exactly WAKE cycles later and at least 155 ns, the divider after it, ACQUIRE's first DAC code that of the parked dither and no move of more than one code a cycle across the wake, no calibration on wake, lock regained with the same codes |
| cold_470_tt, cold_480_tt, cold_490_tt | short | cold start to lock at 4.70, 4.80 and 4.90 GHz |
| cold_470_slow, cold_490_slow, cold_470_fast, cold_490_fast | short | the same on the slow and fast tuning lines |
| unreachable_420, unreachable_550 | short | targets below and above every band: cal_fail, pump never on, lock never reported |
| reference_lost | short | lock cleared 8 to 14 div8 cycles after the reference stops, ref_lost set and sticky, relock after the return, sticky bits cleared by a write |
| standby_480_tt_offset | short | the standby checks with both edges 6 mV up (DAC + 20 mV and DAC - 8 mV), the cmp_centre row's limit |
| standby_480_tt_wide | short | the standby checks with both edges at +-20 mV |
| standby_470_slow | short | the standby checks on the slow lines at 1.71 V with edges at +-18 mV, and WAKE written to 32 |
| standby_490_fast | short | a first standby released during FINE (back to ACQUIRE with the loop closed, lock regained), then the standby checks on the fast lines at 1.89 V with edges at +-12 mV |
| end_band*_* | short | the DR-10 end-band counts below |
| no_reference | quick | 20 us with no clock after reset: outputs known, no lock, pump and oscillator off; then a late reference and a normal lock |
| register_write | quick | writes during the search leave it alone, recalibrate during the trim restarts it, overrides |
| reset_every_state | quick | reset injected in each of the 16 states: reset values on every output, a new start, relock after reset in LOCKED and SLEEP |
| band_drift_down_3 | short | after lock the tank moves down by three band steps: lock lost, a new band search under 4 windows later (two windows with vctrl outside, not the 12-window count), lock on the new nearest band with the model's pump code, the sticky loss bit kept, no cal_fail |
| restart_phases | real | after lock, a recalibrate write landing as the lock counter's timer reads 0 to 5: each search starts afresh and ends on the nearest band with the model's pump code and lock |
| cold_480_tt_high_gain | short | an oscillator of 2.5 times the nominal gain: lock with pump code 0 and STATUS bit 5 set (every cold start checks that bit against its pump code) |
| lock_check_glide | real | one whole lock window in lock, cycle by cycle: the DAC code never moves more than one code between cycles, its mean over each dither period moves at most a sixteenth a step period, each half ends on its code held at least 1024 cycles and is checked, lock held |
| wake_no_jump_475_tt | short | the standby checks at 4.75 GHz, with the DAC followed for 1024 cycles into ACQUIRE |

The end-band cases put the count of band 16 at the park voltage 5, 7 or 9 counts above 1024,
and that of band 0 the same below, at 1.71 and 1.89 V. The bench requires cal_fail whenever the
plant's lock voltage is outside 0.5 to 1.2 V or more than 3 eighths outside the lock limits,
and forbids it more than 3 eighths inside them.

benches/logic.py runs the cases and the reset test, tb/odilc_reset_tb.sv, which counts
unknown output bits at every register address after reset with no clock, with div8 alone,
while running, after resets during operation and after the clock stops. It prints
logic.failures, logic.cases, logic.checks, logic.unknown_outputs and logic.cpu_s.

## Results

From one run of `signoff sim signoff/odilc.toml logic` on the tree with the lock check's
glide, on the plant model: 36 cases ran with 546 checks and no failure, the reset test found
no unknown output bit in 208 checks, and the bench took 123.4 s of CPU. In the real-size cold
start at 4.80 GHz the calibration ended 3.94 ms after reset and lock was reported at 4.81 ms
(the bench polls every 64 cycles, 0.85 us), on band 8 with pump code 6.

In the standby cases the hold position is read from the DAC register, and C1 is taken after
40 us of standby. The wake wait is from osc_en to the DAC's release.

| standby case | edges over and under the DAC (mV) | vctrl in lock (V) | hold (sixteenths) | C1 (V) | C1 error (mV) | wake wait (ns) |
|---|---|---|---|---|---|---|
| standby_480_tt_real | 14, 14 | 0.87909 | 501 | 0.88066 | +1.57 | 160.0 |
| standby_480_tt_offset | 20, 8 | 0.87909 | 497 | 0.87363 | -5.46 | 160.0 |
| standby_480_tt_wide | 20, 20 | 0.87909 | 500 | 0.87891 | -0.19 | 160.0 |
| standby_470_slow | 18, 18 | 0.96250 | 576 | 0.96188 | -0.63 | 435.7 |
| standby_490_fast | 12, 12 | 0.97514 | 528 | 0.97453 | -0.61 | 156.7 |
| wake_no_jump_475_tt | 14, 14 | 0.94720 | 539 | 0.94746 | +0.26 | 161.7 |

Every case with equal edges stays within a sixteenth of an LSB (1.76 mV at 1.8 V) whatever the
half-width. The case with both edges 6 mV up lands 5.46 mV low, the 6 mV centre offset less
0.54 mV of rounding, so the centre offset is not cancelled and uses most of the 8 mV on C1.
The slow case has WAKE written to 32.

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
are under 1.2 V, which is the cost of limits that hold at both supplies (see the note "cal_fail
limits are DAC positions, so they are set for both supply ends"). Band 0 never comes near the lower limit with these
tuning lines, because the gain is highest there.

In lock_check_glide each half reached its code 6907 cycles after the half began and held it
1284 cycles before the check, and no cycle moved the DAC by more than one code. In
band_drift_down_3 ACQUIRE gave up 2.0 windows after the loss, on its two windows outside.

With the band search kept on its last probe instead of the nearest count
(tests/faults/logic_search_last_code.patch), the bench run on a patched copy
(`signoff sim signoff/odilc.toml logic`) reported 44 failed checks in 15 of the 36 cases.

The block's OpenROAD flow is the flow bench (flow/, `make flow`), and the standby bench
(`make standby`, doc/standby.md) runs this RTL through d_cosim with the transistor DAC,
comparator and filter for the precharge search and with the whole core for sleep and wake.
The precharge bench runs the same search on transistors from its own control script.
