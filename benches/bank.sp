odilc bank bench: differential capacitance at 4.8 GHz for codes 0 to 16
* p and n sit at the tank's common mode (0.5 V, inside the 0.41 to 0.57 V of the centre tap) and
* are driven with 1 V differential, so the current into p over omega is the capacitance that
* the tank sees across its nodes. Code k turns on units d0 to d(k-1), as the logic's
* thermometer code does. benches/bank_dnl.py picks the steps from the printed values.

.param code=0 vcm=0.5

vdd vdd 0 {vdd}
vp p 0 dc {vcm} ac 0.5
vn n 0 dc {vcm} ac 0.5 180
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
xdut p n d15 d14 d13 d12 d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vdd 0 bank

.control
set num_threads=1
option numdgt=9
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  alterparam code = $step
  reset
  ac lin 1 4.8e9 4.8e9
  let c = -imag(i(vp))/(2*pi*4.8e9)*1e15
  echo bank_c_ff_$step = $&c
  destroy all
end
echo cpu_s = `ps -o times= -p $$`
quit 0
.endc
.end
