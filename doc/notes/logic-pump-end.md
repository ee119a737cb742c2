# A pump code pinned at its end, unflagged

## Symptom

With an oscillator of 2.5 times the nominal gain the gain trim chose pump code 0 and the loop
locked, but nothing told the user that the code had run out of range. The design review's model run
of that case gave a bandwidth of about 4.25 MHz, outside 3 MHz +-30 %; it was not repeated here.

## Fix

STATUS bit 5 is set while cal_done is set and the trim's pump code is 0 or 15. Every cold
start case of the logic bench checks that bit against its pump code, and cold_480_tt_high_gain
runs the tt plant with 2.5 times its gain and requires code 0 and the bit set (`signoff sim
signoff/odilc.toml logic --corner tt`: 34 cases, 490 checks, no failure, with ACQUIRE's exit
in).
