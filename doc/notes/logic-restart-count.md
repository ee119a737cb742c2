# A restart that took an old count

## Symptom

A review run of the logic bench's plant found that a recalibrate written after lock, on the
cycle where the lock counter's timer read 2, made SEARCH take the finished lock window's count
(4096) as band 8's probe, and the search ended on band 9 where band 8 was nearest. Writes at
timer values 1 and 3 were clean. The same path exists through a reference that stops and
returns and through a recalibrate during TRIM or SEARCH.

## Cause

odilc_count aborts a count when it takes a new start, but a count whose timer ran out on the
edge before the start had already registered done, which is high for the one cycle in which
the sequencer's count_start is also high. SEARCH took any done it saw, so that cycle's done,
which belonged to the aborted count, became its first probe.

## Fix

The sequencer takes count_ready = count_done and not count_start: a done that comes in the
cycle of its own start belongs to the count that start aborted. Every consumer of the counter
(SEARCH, TRIM and the lock windows) uses it.

## Case

restart_phases in tests/cases/logic_cases.toml locks at 4.80 GHz on the real build and then
writes recalibrate so that it lands as the counter's timer reads 0, 1, 2, 3, 4 and 5, each
followed by a full calibration and the lock checks. Before the fix it failed at 2 ("band 9,
nearest count at [8]"), with the other checks passing; after it, all 55 checks
passed (scratch runs of the case alone, then `signoff sim signoff/odilc.toml logic --corner tt`
with every case).
