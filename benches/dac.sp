odilc control voltage DAC: transfer, park switch, dither filter and settling into C1 + C2

.param vctrl_v=0.85
.option reltol=1e-4

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
vmm mm 0 {MC_MM_SWITCH}

* static DUT: code from one swept select voltage (code + 0.25), through kit buffers
vsel sel 0 32.25
bs5 s5 0 v = {vdd} * (floor(v(sel)/32) - 2*floor(v(sel)/64))
bs4 s4 0 v = {vdd} * (floor(v(sel)/16) - 2*floor(v(sel)/32))
bs3 s3 0 v = {vdd} * (floor(v(sel)/8) - 2*floor(v(sel)/16))
bs2 s2 0 v = {vdd} * (floor(v(sel)/4) - 2*floor(v(sel)/8))
bs1 s1 0 v = {vdd} * (floor(v(sel)/2) - 2*floor(v(sel)/4))
bs0 s0 0 v = {vdd} * (floor(v(sel)/1) - 2*floor(v(sel)/2))
xsb5 s5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xsb4 s4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xsb3 s3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xsb2 s2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xsb1 s1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xsb0 s0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
vpkd pkd_src 0 0
xspk pkd_src 0 0 vdd vdd dpark sky130_fd_sc_hd__buf_2
vx dvctrl 0 {vctrl_v}
xdc vdd 0 d5 d4 d3 d2 d1 d0 dpark dvctrl dout dac
xdcmp vdd 0 dvctrl dout hi dabove dbelow wincmp

* transient DUT: logic outputs modelled as pulse sources through kit buffers. A static pulse
* still ends its period where the next alter comes, because ngspice takes a new edge of an
* altered pulse only from the breakpoint that the old one set.
vt5 t5 0 pulse(0 0 0 100p 100p 53.333n 106.667n)
vt4 t4 0 pulse(0 0 0 100p 100p 53.333n 106.667n)
vt3 t3 0 pulse(0 0 0 100p 100p 53.333n 106.667n)
vt2 t2 0 pulse(0 0 0 100p 100p 53.333n 106.667n)
vt1 t1 0 pulse(0 0 0 100p 100p 53.333n 106.667n)
vt0 t0 0 pulse(0 0 0 100p 100p 53.333n 106.667n)
vtpk tpk 0 0
xtb5 t5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xtb4 t4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xtb3 t3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xtb2 t2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xtb1 t1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xtb0 t0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xtpk tpk 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xtr vdd 0 c5 c4 c3 c2 c1 c0 park vctrl out dac

* loads: comparator on out, loop filter with C1 joined, varactor gates and pump output
xcmp vdd 0 vctrl out hi above below wincmp
xsa above 0 0 vdd vdd sa sky130_fd_sc_hd__inv_1
xsb below 0 0 vdd vdd sb sky130_fd_sc_hd__inv_1
xlpf vdd 0 vctrl lo lpf
cvar vctrl 0 0.6p
cw_vctrl vctrl 0 30f

* vctrl floats until the park switch closes; start it at mid-scale
.ic v(vctrl)={vdd/2}

.control
set num_threads=1
option numdgt=9
let bad = 0
let supply = 0
let lsb = 0
let tol = 0
let v31 = 0
let v32 = 0
let v40 = 0
let dac_code0_v = 0
let dac_code32_v = 0
let dac_code63_v = 0
let dac_step_error_lsb = 0
let dac_centre_error_lsb = 0
let park_ron_ohm = 0
let park_leak_pa = 0
let park_ron_sweep_ohm = 0
let dac_step_settle_us = 0
let dac_ripple_mv = 0
let dac_dither_error_lsb = 0
let park_settle_us = 0
let k = 0
let vlev = 0
let csel = 0
let levels = vector(3)
let nominal = 1
let per = 106.667e-9
let half = per / 2

* transfer over every code, park open
dc vsel 0.25 63.25 1
let supply = v(vdd)[0]
let lsb = supply / 64
let tol = lsb / 16
let vo = v(dout)
let lsb_fit = (vo[63] - vo[0]) / 63
let steps = (vo[1,63] - vo[0,62]) / lsb_fit - 1
let dac_code0_v = vo[0]
let dac_code32_v = vo[32]
let dac_code63_v = vo[63]
let dac_step_error_lsb = vecmax(abs(steps))
let dac_centre_error_lsb = (vo[32] - supply / 2) / lsb
let v31 = vo[31]
let v32 = vo[32]
let v40 = vo[40]
if lsb_fit < 0.9 * lsb or lsb_fit > 1.1 * lsb
  echo "error: DAC full scale off by over 10 %"
  let bad = bad + 1
end

* park switch on-resistance at the window ends and centre, code two LSB above vctrl
alter vpkd dc = $&supply
let levels[0] = 0.45
let levels[1] = 0.85
let levels[2] = 1.25
while k < 3
  let vlev = levels[k]
  let csel = floor(vlev / lsb) + 2.25
  alter vx dc = $&vlev
  alter vsel dc = $&csel
  op
  let ron = (v(dout) - v(dvctrl)) / i(vx)
  if ron <= 0
    echo "error: park switch on-resistance not positive"
    let bad = bad + 1
  end
  if ron > park_ron_ohm
    let park_ron_ohm = ron
  end
  let k = k + 1
end

* the same across the window in 50 mV steps, where the switch is weakest
let park_ron_sweep_ohm = 0
let k = 0
while k < 17
  let vlev = 0.45 + 0.05 * k
  let csel = floor(vlev / lsb) + 2.25
  alter vx dc = $&vlev
  alter vsel dc = $&csel
  op
  let ron = (v(dout) - v(dvctrl)) / i(vx)
  if ron > park_ron_sweep_ohm
    let park_ron_sweep_ohm = ron
  end
  let k = k + 1
end

* open park switch: leakage with the extreme codes against the window ends
alter vpkd dc = 0
alter vx dc = 0.45
alter vsel dc = 63.25
op
let park_leak_pa = 1e12 * abs(i(vx))
alter vx dc = 1.25
alter vsel dc = 0.25
op
if 1e12 * abs(i(vx)) > park_leak_pa
  let park_leak_pa = 1e12 * abs(i(vx))
end

* A mismatch sample skips the transient: the rows with samples judge static figures only.
let nominal = v(mm) lt 0.5
if nominal

* transient: code 0, then a 32-LSB step at 1 us
stop when time > 1u
tran 1n 62u 0 20n
delete all
alter @vt5[pulse] = [ $&supply $&supply 1u 100p 100p 5.5u 11u ]
alter @vt4[pulse] = [ 0 0 1u 100p 100p 5.5u 11u ]
alter @vt3[pulse] = [ 0 0 1u 100p 100p 5.5u 11u ]
alter @vt2[pulse] = [ 0 0 1u 100p 100p 5.5u 11u ]
alter @vt1[pulse] = [ 0 0 1u 100p 100p 5.5u 11u ]
alter @vt0[pulse] = [ 0 0 1u 100p 100p 5.5u 11u ]
stop when time > 12u
resume

* dither between codes 31 and 32 at half duty from 12 us, 8 logic cycles a period
delete all
alter @vt5[pulse] = [ 0 $&supply 12u 100p 100p $&half $&per ]
alter @vt4[pulse] = [ $&supply 0 12u 100p 100p $&half $&per ]
alter @vt3[pulse] = [ $&supply 0 12u 100p 100p $&half $&per ]
alter @vt2[pulse] = [ $&supply 0 12u 100p 100p $&half $&per ]
alter @vt1[pulse] = [ $&supply 0 12u 100p 100p $&half $&per ]
alter @vt0[pulse] = [ $&supply 0 12u 100p 100p $&half $&per ]
stop when time > 22u
resume

* code 40 with the park switch closed onto the filter from 22 us
delete all
alter @vt5[pulse] = [ $&supply $&supply 22u 100p 100p 20u 40u ]
alter @vt4[pulse] = [ 0 0 22u 100p 100p 20u 40u ]
alter @vt3[pulse] = [ $&supply $&supply 22u 100p 100p 20u 40u ]
alter @vt2[pulse] = [ 0 0 22u 100p 100p 20u 40u ]
alter @vt1[pulse] = [ 0 0 22u 100p 100p 20u 40u ]
alter @vt0[pulse] = [ 0 0 22u 100p 100p 20u 40u ]
alter vtpk dc = $&supply
resume
let tt = time
let index = vector(length(tt))

* search step: last time out is more than 1/16 LSB from its final value
meas tran step_final avg v(out) from=10u to=12u
let outside = (tt gt 1u) * (tt lt 12u) * (abs(v(out) - step_final) gt tol)
let dac_step_settle_us = (tt[vecmax(outside * index)] - 1u) * 1e6
if abs(step_final - v32) > 2 * tol
  echo "error: filtered output does not reach code 32"
  let bad = bad + 1
end

* dither: ripple, and mean against the mean of the two codes
meas tran dither_max max v(out) from=19u to=22u
meas tran dither_min min v(out) from=19u to=22u
meas tran dither_avg avg v(out) from=19u to=22u
let dac_ripple_mv = (dither_max - dither_min) * 1000
let dac_dither_error_lsb = (dither_avg - (v31 + v32) / 2) / lsb

* park: last time vctrl is more than 1/16 LSB from its final value
meas tran park_final avg v(vctrl) from=60u to=62u
let outside = (tt gt 22u) * (abs(v(vctrl) - park_final) gt tol)
let park_settle_us = (tt[vecmax(outside * index)] - 22u) * 1e6
if abs(park_final - v40) > 2 * tol
  echo "error: vctrl does not settle to code 40 within 40 us"
  let bad = bad + 1
end

end
if bad > 0
  echo "dac bench: $&bad check(s) failed"
  quit 1
end
echo dac_code0_v = $&dac_code0_v
echo dac_code32_v = $&dac_code32_v
echo dac_code63_v = $&dac_code63_v
echo dac_step_error_lsb = $&dac_step_error_lsb
echo dac_centre_error_lsb = $&dac_centre_error_lsb
echo park_ron_ohm = $&park_ron_ohm
echo park_ron_sweep_ohm = $&park_ron_sweep_ohm
echo park_leak_pa = $&park_leak_pa
if nominal lt 0.5
  echo cpu_s = `ps -o times= -p $$`
  quit 0
end
echo dac_step_settle_us = $&dac_step_settle_us
echo dac_ripple_mv = $&dac_ripple_mv
echo dac_dither_error_lsb = $&dac_dither_error_lsb
echo park_settle_us = $&park_settle_us
echo cpu_s = `ps -o times= -p $$`
quit 0
.endc
.end
