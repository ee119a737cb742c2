# Tuning lines at the slow corner: 5.056 GHz at band 0 and 0.45 V, 4.243 GHz at band 16 and 1.25 V
# (osc bench, schematic bank, slow), -165 MHz/V at band 8.
[plant]
f_band0_ghz = 4.974
band_step_mhz = -42.4
kvco_mhz_per_v = -165.0
v_centre = 0.85
vdd = 1.71
