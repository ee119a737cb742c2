wincmp block bench: thresholds, disable, supply current, response time
.include /work/main/build/work/headers/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include /work/main/build/netlist/wincmp.spice

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0

* ref through the DAC's 10 kohm
Vref refsrc 0 0.85
Rref refsrc ref 10k
Vctl vctrl 0 DC 0.85 AC 1
Ven en 0 {vdd}

Xdut vdd vss vctrl ref en above below wincmp
Cabove above 0 5f
Cbelow below 0 5f

.control
set num_threads=1
setplot const
let bad = 0
let supply = 0
let half = 0
let hi_045 = 999
let lo_045 = 999
let hi_085 = 999
let lo_085 = 999
let hi_125 = 999
let lo_125 = 999
let i_on_ua = -1
let i_off_na = -1
let off_above = 999
let off_below = 999
let t_above_ns = -1
let t_below_ns = -1
let c_in_ff = -1

* thresholds: vctrl swept 50 mV either side of ref, 0.1 mV steps
alter Vref dc = 0.45
dc Vctl 0.40 0.50 0.1m
let const.supply = mean(v(vdd))
let const.half = const.supply / 2
meas dc va when v(above)=$&const.half rise=1
meas dc vb when v(below)=$&const.half fall=1
let const.hi_045 = (va - 0.45) * 1000
let const.lo_045 = (vb - 0.45) * 1000

alter Vref dc = 0.85
dc Vctl 0.80 0.90 0.1m
meas dc va when v(above)=$&const.half rise=1
meas dc vb when v(below)=$&const.half fall=1
let const.hi_085 = (va - 0.85) * 1000
let const.lo_085 = (vb - 0.85) * 1000
let const.i_on_ua = abs(i(Vdd)[500]) * 1e6

alter Vref dc = 1.25
dc Vctl 1.20 1.30 0.1m
meas dc va when v(above)=$&const.half rise=1
meas dc vb when v(below)=$&const.half fall=1
let const.hi_125 = (va - 1.25) * 1000
let const.lo_125 = (vb - 1.25) * 1000

print hi_045 lo_045 hi_085 lo_085 hi_125 lo_125 i_on_ua
if hi_045 < 5 | hi_045 > 25 | hi_085 < 5 | hi_085 > 25 | hi_125 < 5 | hi_125 > 25
  echo "error: above threshold out of range"
  let const.bad = const.bad + 1
end
if lo_045 > -5 | lo_045 < -25 | lo_085 > -5 | lo_085 < -25 | lo_125 > -5 | lo_125 < -25
  echo "error: below threshold out of range"
  let const.bad = const.bad + 1
end

* capacitance the comparator adds to vctrl
alter Vref dc = 0.85
alter Vctl dc = 0.85
ac lin 1 1meg 1meg
let const.c_in_ff = abs(imag(i(Vctl))) / (2 * pi * 1e6) * 1e15
print c_in_ff

* disabled: both outputs low at any input, bias off
alter Ven dc = 0
alter Vref dc = 0.85
dc Vctl 0.45 1.25 0.05
let const.off_above = vecmax(v(above))
let const.off_below = vecmax(v(below))
let const.i_off_na = vecmax(abs(i(Vdd))) * 1e9
print off_above off_below i_off_na
if off_above > 0.1 | off_below > 0.1
  echo "error: outputs not low when disabled"
  let const.bad = const.bad + 1
end

* response to a one-LSB step across the window edges (14 mV overdrive)
alter Ven dc = {vdd}
alter @Vctl[pwl] = [ 0 0.85 1u 0.85 1.001u 0.878 3u 0.878 3.001u 0.822 5u 0.822 ]
tran 2n 5u 0 2n
let const.supply = mean(v(vdd))
meas tran ta when v(above)=$&const.half rise=1 from=1u
meas tran tb when v(below)=$&const.half rise=1 from=3u
let const.t_above_ns = (ta - 1u) * 1e9
let const.t_below_ns = (tb - 3u) * 1e9
print t_above_ns t_below_ns
if t_above_ns < 0 | t_above_ns > 1000 | t_below_ns < 0 | t_below_ns > 1000
  echo "error: comparator response too slow"
  let const.bad = const.bad + 1
end

if hi_045 = 999 | lo_045 = 999 | hi_085 = 999 | lo_085 = 999 | hi_125 = 999 | lo_125 = 999
  let const.bad = const.bad + 1
end
if const.bad > 0
  echo "wincmp bench: checks failed"
  quit 1
end
echo "wincmp bench: all checks passed"
quit 0
.endc
.end
