odilc window comparator: thresholds about the DAC reference, decision time, disable

.option itl2=200

vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vmm mm 0 {MC_MM_SWITCH}

* DAC code and park, comparator enable: logic outputs through kit buffers
* The reference is the DAC's filtered output, so the comparator sees its real source.
vs5 s5 0 0
vs4 s4 0 0
vs3 s3 0 0
vs2 s2 0 0
vs1 s1 0 0
vs0 s0 0 0
vspk spk 0 0
vsen sen 0 {vdd}
xb5 s5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xb4 s4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xb3 s3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xb2 s2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xb1 s1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xb0 s0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbpk spk 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xben sen 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

vin vctrl 0 dc 0.85 pwl(0 0.85 1 0.85)
xdac vdd 0 c5 c4 c3 c2 c1 c0 park vctrl ref dac
xdut vddc 0 vctrl ref en above below wincmp

* the logic's synchronizer inputs
xla above 0 0 vdd vdd la sky130_fd_sc_hd__inv_1
xlb below 0 0 vdd vdd lb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
option numdgt=9
let bad = 0
let supply = 0
let half = 0
let lsb = 0
let refv = 0
let code = 0
let k = 0
let lev = 0
let b0 = 0
let b1 = 0
let b2 = 0
let b3 = 0
let b4 = 0
let b5 = 0
let levels = vector(3)
let levels[0] = 0.45
let levels[1] = 0.85
let levels[2] = 1.25
let above_mv = vector(3)
let below_mv = vector(3)
let start = 0
let a_c = 0
let b_c = 0
let a_f = 0
let stop = 0
let hi_a = 0
let lo_b = 0
let cmp_supply_ua = 0
let cmp_decision_ns = 0
let nominal = 1
op
let supply = v(vdd)
let half = supply / 2
let lsb = supply / 64
let nominal = v(mm) lt 0.5
let cmp_supply_ua = 1e6 * abs(i(vddc))

* thresholds: vctrl swept 40 mV either side of the reference in 2 mV steps, then in 0.05 mV steps
* about each crossing
while k < 3
  let code = floor(levels[k] / lsb + 0.5)
  let b5 = supply * (floor(code / 32) - 2 * floor(code / 64))
  let b4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let b3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let b2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let b1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let b0 = supply * (code - 2 * floor(code / 2))
  alter vs5 dc = $&b5
  alter vs4 dc = $&b4
  alter vs3 dc = $&b3
  alter vs2 dc = $&b2
  alter vs1 dc = $&b1
  alter vs0 dc = $&b0
  let lev = levels[k]
  alter vin dc = $&lev
  op
  let refv = v(ref)
  let start = refv - 0.04
  let stop = refv + 0.04
  dc vin $&start $&stop 2m
  meas dc va_coarse when v(above)=$&half rise=1
  meas dc vb_coarse when v(below)=$&half fall=1
  let a_c = va_coarse
  let b_c = vb_coarse
  let start = a_c - 1.2m
  let stop = a_c + 1.2m
  dc vin $&start $&stop 0.05m
  meas dc va when v(above)=$&half rise=1
  let a_f = va
  let start = b_c - 1.2m
  let stop = b_c + 1.2m
  dc vin $&start $&stop 0.05m
  meas dc vb when v(below)=$&half fall=1
  let above_mv[k] = (a_f - refv) * 1000
  let below_mv[k] = (vb - refv) * 1000
  let k = k + 1
end
if vecmin(above_mv) <= 0 or vecmax(below_mv) >= 0
  echo "error: the window is closed or inverted"
  let bad = bad + 1
end

* A mismatch sample skips the transients: the rows with samples judge the thresholds only.
if nominal

* decision: from the reference, 2 mV past each threshold, at the window centre
  alter vs5 dc = $&supply
  alter vs4 dc = 0
  alter vs3 dc = 0
  alter vs2 dc = 0
  alter vs1 dc = 0
  alter vs0 dc = 0
  alter vin dc = 0.85
  op
  let refv = v(ref)
  let hi_a = refv + above_mv[1] / 1000 + 2m
  let lo_b = refv + below_mv[1] / 1000 - 2m
  alter @vin[pwl] = [ 0 $&refv 1u $&refv 1.001u $&hi_a 4u $&hi_a 4.001u $&refv 6u $&refv 6.001u $&lo_b 9u $&lo_b ]
  tran 1n 9u 0 5n
  meas tran t_above when v(above)=$&half rise=1 from=1u
  meas tran t_below when v(below)=$&half rise=1 from=6u
  let cmp_decision_ns = (t_above - 1.001u) * 1e9
  if (t_below - 6.001u) * 1e9 > cmp_decision_ns
    let cmp_decision_ns = (t_below - 6.001u) * 1e9
  end

* disabled: both outputs low with vctrl at either end
  alter vsen dc = 0
  alter @vin[pwl] = [ 0 0.3 1u 0.3 1.001u 1.4 2u 1.4 ]
  tran 1n 2u 0 5n
  meas tran off_max max v(above) from=0.5u to=2u
  meas tran off_maxb max v(below) from=0.5u to=2u
  if off_max > 0.1 or off_maxb > 0.1
    echo "error: outputs not low when disabled"
    let bad = bad + 1
  end
end

if bad > 0
  echo "wincmp bench: $&bad check(s) failed"
  quit 1
end
let k = 0
while k < 3
  let a = above_mv[k]
  let b = below_mv[k]
  let ao = a - 14
  let bo = b + 14
  let centre = (a + b) / 2
  echo above_mv = $&a
  echo below_mv = $&b
  echo above_offset_mv = $&ao
  echo below_offset_mv = $&bo
  echo cmp_centre_mv = $&centre
  let k = k + 1
end
if nominal gt 0.5
  echo cmp_supply_ua = $&cmp_supply_ua
  echo cmp_decision_ns = $&cmp_decision_ns
end
echo cpu_s = `ps -o times= -p $$`
quit 0
.endc
.end
