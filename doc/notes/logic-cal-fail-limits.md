# cal_fail limits are DAC positions, so they are set for both supply ends

DR-10 asks for cal_fail when the predicted lock voltage leaves 0.5 to 1.2 V. The logic only
knows vctrl as a DAC position, and the DAC is VDD x code / 64, so a limit fixed in codes
moves by 5 % with the supply. Limits set at 1.8 V (codes 17.8 and 42.7) would pass a lock at
1.26 V at 1.89 V and at 0.475 V at 1.71 V.

The defaults are therefore LOCK_LOW = 150 and LOCK_HIGH = 325 eighths (codes 18.75 and
40.625), the widest limits that hold 0.5 to 1.2 V at both 1.71 and 1.89 V. The cost is a
false cal_fail for lock voltages from 1.085 to 1.2 V at 1.71 V and from 0.5 to 0.554 V at
1.89 V. For targets inside 4.70 to 4.90 GHz the search leaves the lock within half a band
step (about 0.12 V) of the park voltage on every plant case, so the false fails only touch
targets beyond the ends of the bank. The end-band cases of the logic bench show it:
band 16 with a count 7 above 1024 at 1.71 V locks at 1.095 V on the plant and gets cal_fail.

Both limits are registers, so a part characterised at its own supply can open them.
