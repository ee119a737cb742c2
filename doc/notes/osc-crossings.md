# Oscillator at the crossings of the corners

The oscillator's tail comes from vrbias's constant-gm output, which is steady over the three
signed-off corners because each pairs a process with the temperature that offsets it. At
the crossings it is not: slow process when cold, and fast process when hot at low supply,
give about -38 % and +59 % of the tail current, and the passives set against the
transistors give +64 % (ss with low resistors) and -36 % (ff with high resistors). The osc
bench was run once at each crossing with a scratch configuration that includes
signoff/odilc.toml and adds these corners:

| corner | process | vdd (V) | temp (C) | res, cap |
|---|---|---|---|---|
| slow_cold | ss | 1.71 | -40 | high |
| fast_hot | ff | 1.71 | 125 | low |
| ss_passives_low | ss | 1.71 | 125 | low |
| ff_passives_high | ff | 1.89 | -40 | high |

The command was `signoff sim build/work/vco/crossings-vco.toml osc --corner CORNER`.

## Results

| figure | slow_cold | fast_hot | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| tail current (mA) | 2.162 | 5.578 | 5.739 | 2.255 |
| differential peak swing, code 8, 0.85 V (V) | 0.708 | 1.226 | 1.242 | 0.774 |
| least swing over codes and window (V) | 0.590 | 1.139 | 1.158 | 0.652 |
| centre tap (V) | 0.553 | 0.591 | 0.609 | 0.497 |
| start-up margin | 2.92 | 4.17 | 3.94 | 3.24 |
| cover_low (GHz) | 4.3149 | 4.5403 | 4.5438 | 4.3429 |
| cover_high (GHz) | 5.2671 | 5.1732 | 5.1564 | 5.3235 |
| band_overlap (% of a step) | 218.7 | 231.6 | 242.1 | 217.0 |
| linearity (R-squared) | 0.99656 | 0.99834 | 0.99849 | 0.99665 |
| switch_voltage (V) | 1.461 | 1.690 | 1.674 | 1.594 |
| varactor span (unit steps) | 3.23 | 3.34 | 3.44 | 3.20 |
| startup_ns | 55.06 | 22.85 | 22.69 | 52.54 |
| channel_settle_ns | 58 | 54 | 56 | 82 |
| cpu_s | 396.2 | 421.7 | 409.7 | 379.6 |

Every row of the osc bench holds at the four crossings except osc_startup at slow_cold,
55.06 ns against 53 ns, and ff_passives_high passes it by only 0.46 ns. The start-up margin holds when cold despite the low current, because the
pair's gm and the coil's Q are both higher at -40 C.

## Start-up when slow and cold

The tail mirror's gate falls from vdd at the reference current, which is 31 uA there
instead of 50 uA, so the tail reaches its current later. At ff_passives_high the high resistors take the reference down to about the same current,
which is why that case passes by so little.

The mend is a narrower mirror: M3 and M4 at W 7u instead of 10u (L 0.5u, M4 still 70 of
them), so the gate holds 30 % less charge at about 20 % more overdrive. The osc
bench's script run on that netlist at slow_cold, with a corner header written by hand to
match the one above, gave startup_ns = 43.07, a tail of 2.148 mA, a start-up margin of 3.05
and every other row met (cover_low 4.3144, cover_high 5.2360, band_overlap 226.1,
linearity 0.99673, switch_voltage 1.453). At ss, 1.71 V, 27 C with high resistors and caps
it gave startup_ns = 34.94 with every row met. The mend is not in the cell yet, because it
has not been run at the signed-off corners and the other crossings. Once it is, the
slow_cold case becomes a row of the osc bench (osc_startup at corners = ["slow"] with
at = {temp = -40}).
