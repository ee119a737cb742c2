odilc oscillator: vco, bank and coil, every band code at one control voltage
* The driver puts the corner header, the cell netlists, the coil and .param vctrl_v
* after the title line. The osc and model benches swap ibvco and ibdiv for the vrbias
* cell, so the bias's spread over corners and temperature reaches the tank.

.param code=0

* supplies and bias
vddvco vddvco 0 {vdd}
vddbank vddbank 0 {vdd}
vdddiv vdddiv 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 {vctrl_v}
ibvco ibias 0 50u
ibdiv vdddiv divbias 50u

* tank
xvco vddvco 0 p n ct_tail vctrl en ibias vco
vtail ct_tail ct 0
xcoil p n ct coil
xbank p n d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddbank 0 bank
* tank bus and centre tap wiring of the top level
cw_tp p 0 15f
cw_tn n 0 15f
cw_ct ct 0 10f

* divider input as the tank's load
xdiv vdddiv 0 p n ip in iq iqb divbias en cmldiv

* thermometer code: d0..d(code-1) high
vd0 d0 0 {code > 0 ? vdd : 0}
vd1 d1 0 {code > 1 ? vdd : 0}
vd2 d2 0 {code > 2 ? vdd : 0}
vd3 d3 0 {code > 3 ? vdd : 0}
vd4 d4 0 {code > 4 ? vdd : 0}
vd5 d5 0 {code > 5 ? vdd : 0}
vd6 d6 0 {code > 6 ? vdd : 0}
vd7 d7 0 {code > 7 ? vdd : 0}
vd8 d8 0 {code > 8 ? vdd : 0}
vd9 d9 0 {code > 9 ? vdd : 0}
vd10 d10 0 {code > 10 ? vdd : 0}
vd11 d11 0 {code > 11 ? vdd : 0}
vd12 d12 0 {code > 12 ? vdd : 0}
vd13 d13 0 {code > 13 ? vdd : 0}
vd14 d14 0 {code > 14 ? vdd : 0}
vd15 d15 0 {code > 15 ? vdd : 0}

* differential test current for the start-up check, AC only
iacp 0 p dc 0 ac 1
iacn 0 n dc 0 ac -1

* start-up kick
.ic v(p)=0.55 v(n)=0.45

.option klu method=trap
.save v(p) v(n) v(ct) v(ibias) i(vtail) i(vddvco) i(vddbank) v(xbank.a15) v(xbank.b15) v(xbank.g15)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* start-up margin at the largest code: pair gm/2 against the rest of the tank's loss
alterparam code=16
reset
op
let gm_pair = @m.xvco.xm1.msky130_fd_pr__nfet_01v8[gm]
ac lin 401 3.5g 6.5g
let yd = 1/(v(p)-v(n))
let yr = real(yd)
let yi = imag(yd)
meas ac f_resonance when yi=0 cross=1
meas ac g_total find yr at=f_resonance
let startup = (op1.gm_pair/2)/(g_total + op1.gm_pair/2)
echo startup_ratio $&startup
echo pair_gm $&op1.gm_pair
destroy all

* Each code is settled for 5 ns and kept from then on. The 3.5 ps step limit
* gives 50 points a cycle up to 5.7 GHz.
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alterparam code=$c
  reset
  tran 1p 7.5n 5n 3.5p
  let vp = v(p)
  let vn = v(n)
  let vct = v(ct)
  let vbias = v(ibias)
  let itail = i(vtail)
  let ivco = -i(vddvco)
  let ibank = -i(vddbank)
  let va = v(xbank.a15)
  let vb = v(xbank.b15)
  let vg = v(xbank.g15)
  wrdata code_{$c}.txt vp vn vct vbias itail ivco ibank va vb vg
  destroy all
end
quit
.endc
.end
