# Divider, counters and reference buffer at the crossings of the corners

The divider, release, tspc8 and refbuf testbenches were run once, outside CI, at four crossings of the corners. The divider testbench ran without mismatch (`--samples 0`), and its bias came from vrbias, so the CML blocks saw that bias's own spread.

| crossing | process, supply, temperature, passives |
|---|---|
| slow_cold | ss, 1.71 V, -40 C, res and cap high |
| fast_hot | ff, 1.71 V, 125 C, res and cap low |
| ss_rc_low | ss, 1.71 V, 125 C, res and cap low |
| ff_rc_high | ff, 1.89 V, -40 C, res and cap high |

## Divider and buffers

The table below was made on the buffers as they were before the inverters ahead of the output stage were made twice as wide (design note divider-quadrature-margin) and before the enable from osc_en (design note standby-buffers-enable). Its figures were not made again on the present buffers.

vrbias gives 32 uA at slow_cold and ff_rc_high (the plan's 50 uA less 35 %) and 81 to 85 uA at fast_hot and ss_rc_low. The divider divides, and tspc16 gives 150 MHz at every crossing.

| crossing | bias (uA) | divider (mA) | buffers (mA) | quadrature (deg) | duty cycle (%) |
|---|---|---|---|---|---|
| slow_cold | 32.1 | 2.24 | 4.15 | 0.224 | 48.43 to 48.49 |
| fast_hot | 81.4 | 3.27 | 6.50 | 0.008 | 51.23 to 51.27 |
| ss_rc_low | 84.7 | 3.14 | 6.07 | 0.016 | 51.10 to 51.15 |
| ff_rc_high | 32.1 | 3.12 | 5.43 | 0.331 | 48.28 to 48.57 |

On those earlier buffers the duty cycle is 1.4 to 1.7 % low at the two crossings with 32 uA and 1.1 to 1.3 % high at the two with 81 to 85 uA.

The present buffers fail the duty-cycle row (48 to 52 %) at slow_cold even without mismatch, and the quadrature row (at most 3 deg) there under mismatch. Scratch runs outside CI put the cause on the transmission gates in the gain stages' feedback of cml2cmos, added with the enable. This is not mended and stands in signoff/pending under crossings.

## Counters and reference buffer

tspc8 divides by 8 and gives its first div8 edge on the eighth feedback edge after both releases at every crossing. refbuf gives clk_log at half the reference, releases on the reference edge within 235 to 428 ps, and raises pfd_en 207 to 409 ps after the falling edge that follows, about 3 ns ahead of the next rising edge.

## Release

The release testbench gives these windows (first feedback edge less its reference edge, eight phases of I):

| crossing | early (ps) | late (ps) | tspc16 at 3.0 GHz |
|---|---|---|---|
| slow_cold | -112 | +252 | does not divide by 16 |
| fast_hot | -471 | -107 | divides by 16 |
| ss_rc_low | -123 | +242 | divides by 16 |
| ff_rc_high | -583 | -219 | divides by 16 |

At slow_cold the testbench stops with an error, because tspc16 gives no correct feedback edge with a 3.0 GHz clock, so its figures above come from the sweep lines of its log. The first stage is unchanged by the preset and has the same limit: in a scratch run at slow_cold, with I from a clkbuf_16, it divided 2.7 GHz correctly and 3.0 GHz wrongly. Its margin over 2.4 GHz at ss, 1.71 V, -40 C is therefore between 12 and 25 %, against the 25 % that the plan asks for at the slow corner. The kit buffer's output swings only from 0.34 to 1.78 V at 3.0 GHz there, so part of the shortfall may be the source. This case is not yet a row and the first stage is not mended.
