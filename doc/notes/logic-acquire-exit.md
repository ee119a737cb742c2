# ACQUIRE had no exit

## Symptom

In a review run of the logic bench's plant, a tank moved down by three band steps after lock
(as a drift over temperature would move it) left the logic in ACQUIRE for all twelve lock
windows of the run: lock 0, cal_done 1, cal_fail 0, the pump on, the sticky loss-of-lock bit
set and vctrl at 0.167 V, outside the window. Nothing in ACQUIRE timed out, recalibrated or
set cal_fail.

## Cause

ACQUIRE only counted good windows towards lock; a window that failed reset that count and
nothing else, so a loop that could not lock on its band stayed there.

## Fix

ACQUIRE counts its windows. After 12 without lock, or after two in a row with vctrl outside
the window (the pump railed), it clears cal_done and goes back to START with the sticky
loss bit kept, so the band search and gain trim run again. A second give-up before lock goes to
FAIL. Lock, a recalibrate write, a returning reference or a reset clears that second chance.
Twelve windows are 2.6 ms at the design's 2^14-cycle window; the loop itself settles within
a few us, and three good windows in a row lock it.

## Case

band_drift_down_3 in tests/cases/logic_cases.toml locks at 4.80 GHz on the tt plant (band 8),
moves the plant's bands by three steps and requires the lock to drop, a new band search within
14 windows, and lock on the new nearest band (band 5) with the model's pump code, the sticky
loss bit kept and no cal_fail: 11 checks, none failed, in `signoff sim signoff/odilc.toml logic
--corner tt` (34 cases). The FAIL after a second give-up has no case of its own yet.
