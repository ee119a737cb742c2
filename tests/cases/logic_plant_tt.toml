# Tuning lines at the typical corner: band 0 reaches 5.198 GHz at 0.45 V and band 16 4.438 GHz
# at 1.25 V (osc bench, schematic bank, tt), -165 MHz/V at band 8, the gain following f^3.
[plant]
f_band0_ghz = 5.118
band_step_mhz = -39.15
kvco_mhz_per_v = -165.0
v_centre = 0.85
