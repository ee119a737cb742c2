# Cases of the logic bench. build names a set of window sizes in benches/logic.py; plant a file
# of tuning lines; target_ghz sets the reference to a 32nd of it. window_mv and cmp_centre_mv
# set the comparator's half-width and centre offset, wake_cycles is written to WAKE,
# release_in_search releases a first standby during the edge search, kvco_scale multiplies the
# oscillator's gain, pump_end says whether the trim's pump code must sit at an end of its
# range, phases lists the lock counter's timer values at which restart_phases recalibrates, and
# glide_cycles follows the DAC for that many more cycles after a wake.

[[case]]
name = "cold_480_tt_real"
kind = "cold_start"
build = "real"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8

[[case]]
name = "standby_480_tt_real"
kind = "standby"
build = "real"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8

[[case]]
name = "cold_470_tt"
kind = "cold_start"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.7

[[case]]
name = "cold_480_tt"
kind = "cold_start"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8

[[case]]
name = "cold_490_tt"
kind = "cold_start"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.9

[[case]]
name = "cold_470_slow"
kind = "cold_start"
build = "short"
plant = "tests/cases/logic_plant_slow.toml"
target_ghz = 4.7

[[case]]
name = "cold_490_slow"
kind = "cold_start"
build = "short"
plant = "tests/cases/logic_plant_slow.toml"
target_ghz = 4.9

[[case]]
name = "cold_470_fast"
kind = "cold_start"
build = "short"
plant = "tests/cases/logic_plant_fast.toml"
target_ghz = 4.7

[[case]]
name = "cold_490_fast"
kind = "cold_start"
build = "short"
plant = "tests/cases/logic_plant_fast.toml"
target_ghz = 4.9

[[case]]
name = "unreachable_420"
kind = "unreachable"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.2

[[case]]
name = "unreachable_550"
kind = "unreachable"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 5.5

[[case]]
name = "reference_lost"
kind = "reference_lost"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8

# both edges 6 mV up (DAC + 20 mV and DAC - 8 mV), the cmp_centre row's limit
[[case]]
name = "standby_480_tt_offset"
kind = "standby"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
cmp_centre_mv = 6.0

# both edges 6 mV further out (DAC + 20 mV and DAC - 20 mV)
[[case]]
name = "standby_480_tt_wide"
kind = "standby"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
window_mv = 20.0

# the window's half-width at the slow corner, and a longer wake set in its register
[[case]]
name = "standby_470_slow"
kind = "standby"
build = "short"
plant = "tests/cases/logic_plant_slow.toml"
target_ghz = 4.7
window_mv = 18.0
wake_cycles = 32

# the half-width at the fast corner, after a first standby released during the edge search
[[case]]
name = "standby_490_fast"
kind = "standby"
build = "short"
plant = "tests/cases/logic_plant_fast.toml"
target_ghz = 4.9
window_mv = 12.0
release_in_search = true

[[case]]
name = "end_band16_p5_171"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.71
end_band = 16
count_offset = 5

[[case]]
name = "end_band16_p7_171"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.71
end_band = 16
count_offset = 7

[[case]]
name = "end_band16_p9_171"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.71
end_band = 16
count_offset = 9

[[case]]
name = "end_band0_m5_171"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.71
end_band = 0
count_offset = -5

[[case]]
name = "end_band0_m7_171"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.71
end_band = 0
count_offset = -7

[[case]]
name = "end_band0_m9_171"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.71
end_band = 0
count_offset = -9

[[case]]
name = "end_band16_p5_189"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.89
end_band = 16
count_offset = 5

[[case]]
name = "end_band16_p7_189"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.89
end_band = 16
count_offset = 7

[[case]]
name = "end_band16_p9_189"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.89
end_band = 16
count_offset = 9

[[case]]
name = "end_band0_m5_189"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.89
end_band = 0
count_offset = -5

[[case]]
name = "end_band0_m7_189"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.89
end_band = 0
count_offset = -7

[[case]]
name = "end_band0_m9_189"
kind = "end_band"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
vdd = 1.89
end_band = 0
count_offset = -9

[[case]]
name = "no_reference"
kind = "no_reference"
build = "quick"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8

[[case]]
name = "register_write"
kind = "register_write"
build = "quick"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8

[[case]]
name = "reset_every_state"
kind = "reset_states"
build = "quick"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
states = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15]
relock = [8, 12]

# a recalibrate write on each of the lock counter's last cycles, its count ending or just ended
[[case]]
name = "restart_phases"
kind = "restart_phases"
build = "real"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
phases = [0, 1, 2, 3, 4, 5]

# an oscillator of 2.5 times the nominal gain: the trim's pump code pins at 0 and says so
[[case]]
name = "cold_480_tt_high_gain"
kind = "cold_start"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
kvco_scale = 2.5
pump_end = true

# after lock the tank moves down by three band steps, as a drift over temperature would move it
[[case]]
name = "band_drift_down_3"
kind = "band_drift"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
band_steps = 3

# in lock, one whole window cycle by cycle: the DAC glides between the window codes, each half checked
[[case]]
name = "lock_check_glide"
kind = "lock_check_glide"
build = "real"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8

# a wake whose loop starts on the parked dither's code and glides from there to the low window code
[[case]]
name = "wake_no_jump_475_tt"
kind = "standby"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.75
glide_cycles = 1024
