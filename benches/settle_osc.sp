odilc settling run: oscillator tuning and varactor charge at one band
* The loop bench puts the corner header, the cell netlists and the coil after the title
* line and sets the list of control voltages. At each one the tank runs 8 ns, then vctrl
* rises by dv over 200 ps and the tank runs 4 ns more, so one run gives two frequencies
* and the charge that the varactor gates draw from vctrl for the step.

.param code=8 vctrl_v=0.85 dv=0.02 t_step=8n

* supplies and bias as in the oscillator bench
vddvco vddvco 0 {vdd}
vddbank vddbank 0 {vdd}
vdddiv vdddiv 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 pwl(0 {vctrl_v} {t_step} {vctrl_v} {t_step+200p} {vctrl_v+dv})
ibvco ibias 0 50u
ibdiv vdddiv divbias 50u

* tank and its divider load
xvco vddvco 0 p n ct_tail vctrl en ibias vco
vtail ct_tail ct 0
xcoil p n ct coil
xbank p n d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vddbank 0 bank
* tank bus and centre tap wiring of the top level
cw_tp p 0 15f
cw_tn n 0 15f
cw_ct ct 0 10f
xdiv vdddiv 0 p n ip in iq iqb divbias en cmldiv

* thermometer code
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

.ic v(p)=0.55 v(n)=0.45
.option klu method=trap
.save v(p) v(n) i(vctrl)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
foreach v 0.85
  alterparam vctrl_v=$v
  reset
  tran 1p 12n 5n 3.5p
  let vp = v(p)
  let vn = v(n)
  let ictrl = i(vctrl)
  wrdata tune_{$v}.txt vp vn ictrl
  destroy all
end
rusage all
quit
.endc
.end
