# Cases of the logic bench. build names a set of window sizes in benches/logic.py; plant a file
# of tuning lines; target_ghz sets the reference to a 32nd of it.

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
precharge_mv = 3.0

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

[[case]]
name = "standby_480_tt_offset"
kind = "standby"
build = "short"
plant = "tests/cases/logic_plant_tt.toml"
target_ghz = 4.8
precharge_mv = 6.0
above_offset_mv = -8.0
below_offset_mv = 8.0

[[case]]
name = "standby_470_slow"
kind = "standby"
build = "short"
plant = "tests/cases/logic_plant_slow.toml"
target_ghz = 4.7
precharge_mv = 6.0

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
states = [0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14]
relock = [8, 12]
