# Tuning lines at the fast corner: 5.311 GHz at band 0 and 0.45 V, 4.620 GHz at band 16 and 1.25 V
# (osc bench, schematic bank, fast), -160 MHz/V at band 8.
[plant]
f_band0_ghz = 5.2355
band_step_mhz = -35.1
kvco_mhz_per_v = -160.0
v_centre = 0.85
vdd = 1.89
