odilc standby precharge: DAC search against the locked vctrl, dither, park onto C1 + C2
* The control script steps the DAC as the logic does.

.param vctrl_v=0.85 lock_lsb=0 coarse_cycles=768 fine_cycles=512 standby_us=20
.option reltol=1e-4

vdd vdd 0 {vdd}
vlo lo 0 0
vhi hi 0 {vdd}
* lock_lsb above zero sets the lock voltage in LSB instead; 31.6 makes the dither switch every bit
vset set 0 {lock_lsb > 0 ? lock_lsb * vdd / 64 : vctrl_v}
vcyc cyc 0 {coarse_cycles}
vfcyc fcyc 0 {fine_cycles}
vsby sby 0 {standby_us}

* locked loop: the lock voltage through R1's impedance level, opened when the pump stops
vlock lock 0 {lock_lsb > 0 ? lock_lsb * vdd / 64 : vctrl_v}
rlock lock vctrl 12k
xlpf vdd 0 vctrl lo lpf
cvar vctrl 0 0.6p
cw_vctrl vctrl 0 30f

* logic outputs through kit buffers. Each bit is the sum of an 8-cycle pulse (m of 8 cycles
* at the upper code) and a 16-cycle pulse (one more cycle every other period, for an odd
* sixteenth of the hold), so the hold switches codes as often as the search did. A static
* pulse still ends its period where the next alter comes, because ngspice takes a new edge of
* an altered pulse only from the breakpoint that the old one set.
vta5 t5 m5 pulse(0 0 0 100p 100p 13.333n 106.667n)
vtb5 m5 0 pulse(0 0 0 100p 100p 13.333n 213.333n)
vta4 t4 m4 pulse(0 0 0 100p 100p 13.333n 106.667n)
vtb4 m4 0 pulse(0 0 0 100p 100p 13.333n 213.333n)
vta3 t3 m3 pulse(0 0 0 100p 100p 13.333n 106.667n)
vtb3 m3 0 pulse(0 0 0 100p 100p 13.333n 213.333n)
vta2 t2 m2 pulse(0 0 0 100p 100p 13.333n 106.667n)
vtb2 m2 0 pulse(0 0 0 100p 100p 13.333n 213.333n)
vta1 t1 m1 pulse(0 0 0 100p 100p 13.333n 106.667n)
vtb1 m1 0 pulse(0 0 0 100p 100p 13.333n 213.333n)
vta0 t0 m0 pulse(0 0 0 100p 100p 13.333n 106.667n)
vtb0 m0 0 pulse(0 0 0 100p 100p 13.333n 213.333n)
vtpk tpk 0 0
xb5 t5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xb4 t4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xb3 t3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xb2 t2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xb1 t1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xb0 t0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbpk tpk 0 0 vdd vdd park sky130_fd_sc_hd__buf_2

xdac vdd 0 c5 c4 c3 c2 c1 c0 park vctrl out dac
xcmp vdd 0 vctrl out hi above below wincmp
xla above 0 0 vdd vdd la sky130_fd_sc_hd__inv_1
xlb below 0 0 vdd vdd lb sky130_fd_sc_hd__inv_1

* C1 as the relock sees it
bc1 c1v 0 v = v(xlpf.zero) - v(xlpf.bottom)

.control
set num_threads=1
option numdgt=9
let supply = 0
let clk = 1 / 75e6
let lock_v = 0
let coarse = 0
let fine = 0
let standby = 0
let step = 0
let t_end = 0
let pos = 0
let code = 0
let num = 0
let odd = 0
let per2 = 0
let pw2 = 0
let odd5 = 0
let odd4 = 0
let odd3 = 0
let odd2 = 0
let odd1 = 0
let odd0 = 0
let t_odd = 0
let high = 0
let pw = 0
let per = 0
let t_on = 0
let t_from = 0
let k = 0
let a8 = 0
let b8 = 0
let h16 = 0
let above_now = 0
let below_now = 0
let b5 = 0
let b4 = 0
let b3 = 0
let b2 = 0
let b1 = 0
let b0 = 0
let u5 = 0
let u4 = 0
let u3 = 0
let u2 = 0
let u1 = 0
let u0 = 0
let c1_standby_mv = 0
let c1_error_mv = 0
let park_release_mv = 0
let precharge_lsb = 0
op
let supply = v(vdd)
let lock_v = v(set)
let coarse = v(cyc) * clk
let fine = v(fcyc) * clk
let standby = v(sby) * 1u

* start at code 32, as in lock; every step starts on a 16-cycle boundary
let per = 8 * clk
alter @vta5[pulse] = [ $&supply $&supply 0 100p 100p $&clk $&per ]
let t_end = 160 * clk
stop when time > $&t_end
tran 1n 200u 0 20n

* 14 search steps, then the hold position
while step < 15
  if step < 6
    let code = k + 2 ^ (5 - step)
    let num = 0
    let t_on = coarse
  end
  if step ge 6 and step < 9
    let pos = a8 + 2 ^ (8 - step)
    let t_on = fine
  end
  if step ge 9 and step < 14
    let pos = a8 + b8 + 2 ^ (13 - step)
    let t_on = fine
  end
  if step ge 6 and step < 14
    let pos = pos - (pos gt 504) * (pos - 504)
    let code = floor(pos / 8)
    let num = pos - 8 * code
  end
  if step eq 14
    let h16 = 2 * a8 + b8 + 1
    let code = floor(h16 / 16)
    let num = floor((h16 - 16 * code) / 2)
    let odd = h16 - 16 * code - 2 * num
    let t_on = fine
  end

* bits of the code and of the code above it
  let high = code + ((num + odd) gt 0)
  let b5 = supply * (floor(code / 32) - 2 * floor(code / 64))
  let b4 = supply * (floor(code / 16) - 2 * floor(code / 32))
  let b3 = supply * (floor(code / 8) - 2 * floor(code / 16))
  let b2 = supply * (floor(code / 4) - 2 * floor(code / 8))
  let b1 = supply * (floor(code / 2) - 2 * floor(code / 4))
  let b0 = supply * (code - 2 * floor(code / 2))
  let u5 = supply * (floor(high / 32) - 2 * floor(high / 64))
  let u4 = supply * (floor(high / 16) - 2 * floor(high / 32))
  let u3 = supply * (floor(high / 8) - 2 * floor(high / 16))
  let u2 = supply * (floor(high / 4) - 2 * floor(high / 8))
  let u1 = supply * (floor(high / 2) - 2 * floor(high / 4))
  let u0 = supply * (high - 2 * floor(high / 2))
* a static bit still gets one breakpoint halfway and one at the end of the step
  let pw = num * clk + (num eq 0) * t_on / 2
  let per = 8 * clk + (num eq 0) * (t_on - 8 * clk)
  let t_odd = t_end + num * clk
  let pw2 = clk + (odd eq 0) * (t_on / 2 - clk)
  let per2 = 16 * clk + (odd eq 0) * (t_on - 16 * clk)
  let odd5 = odd * (u5 - b5)
  let odd4 = odd * (u4 - b4)
  let odd3 = odd * (u3 - b3)
  let odd2 = odd * (u2 - b2)
  let odd1 = odd * (u1 - b1)
  let odd0 = odd * (u0 - b0)
  if num eq 0
    let u5 = b5
    let u4 = b4
    let u3 = b3
    let u2 = b2
    let u1 = b1
    let u0 = b0
  end
  alter @vta5[pulse] = [ $&b5 $&u5 $&t_end 100p 100p $&pw $&per ]
  alter @vta4[pulse] = [ $&b4 $&u4 $&t_end 100p 100p $&pw $&per ]
  alter @vta3[pulse] = [ $&b3 $&u3 $&t_end 100p 100p $&pw $&per ]
  alter @vta2[pulse] = [ $&b2 $&u2 $&t_end 100p 100p $&pw $&per ]
  alter @vta1[pulse] = [ $&b1 $&u1 $&t_end 100p 100p $&pw $&per ]
  alter @vta0[pulse] = [ $&b0 $&u0 $&t_end 100p 100p $&pw $&per ]
  alter @vtb5[pulse] = [ 0 $&odd5 $&t_odd 100p 100p $&pw2 $&per2 ]
  alter @vtb4[pulse] = [ 0 $&odd4 $&t_odd 100p 100p $&pw2 $&per2 ]
  alter @vtb3[pulse] = [ 0 $&odd3 $&t_odd 100p 100p $&pw2 $&per2 ]
  alter @vtb2[pulse] = [ 0 $&odd2 $&t_odd 100p 100p $&pw2 $&per2 ]
  alter @vtb1[pulse] = [ 0 $&odd1 $&t_odd 100p 100p $&pw2 $&per2 ]
  alter @vtb0[pulse] = [ 0 $&odd0 $&t_odd 100p 100p $&pw2 $&per2 ]
  let t_end = t_end + t_on
  delete all
  stop when time > $&t_end
  resume

* the logic's sample at the end of the wait
  let above_now = v(above)[length(time) - 1] gt supply / 2
  let below_now = v(below)[length(time) - 1] gt supply / 2
  echo "step $&step: code $&code, one above for $&num of 8 cycles and $&odd of 16, above $&above_now, below $&below_now"
  if step < 6 and above_now
    let k = code
  end
  if step eq 5
    let a8 = 8 * k
  end
  if step ge 6 and step < 9 and above_now
    let a8 = pos
  end
  if step ge 9 and step < 14 and below_now eq 0
    let b8 = pos - a8
  end
  let step = step + 1
end

* standby: pump off and DAC parked on vctrl with C1 joined
alter rlock r = 1e12
alter vtpk dc = $&supply
let t_end = t_end + standby
delete all
stop when time > $&t_end
resume
let t_from = t_end - 1u
meas tran c1_standby avg v(c1v) from=$&t_from to=$&t_end
let c1_standby_mv = (c1_standby - lock_v) * 1000

* wake: park switch open, pump still idle
alter vtpk dc = 0
let t_end = t_end + 2u
delete all
stop when time > $&t_end
resume
let t_from = t_end - 1u
meas tran c1_wake avg v(c1v) from=$&t_from to=$&t_end
let c1_error_mv = (c1_wake - lock_v) * 1000
let park_release_mv = c1_error_mv - c1_standby_mv
let precharge_lsb = h16 / 16

if a8 lt 8 or b8 lt 1 or b8 gt 31
  echo "error: search ended outside the window's range: a8 = $&a8, b8 = $&b8"
  quit 1
end
echo precharge_lsb = $&precharge_lsb
echo c1_standby_mv = $&c1_standby_mv
echo c1_error_mv = $&c1_error_mv
echo park_release_mv = $&park_release_mv
echo cpu_s = `ps -o times= -p $$`
quit 0
.endc
.end
