odilc loop filter: R1, C1 and C2 as vctrl sees them, and the hold switch
* vctrl is driven by an AC source at its DC level with the hold switch closed. C2 comes
* from 100 MHz, where C1 is a short against R1, and R1 and C1 from near the zero, where
* the branch current is a large share. Two passes remove each estimate from the other.

.param vctrl_v=0.85

vdd vdd 0 {vdd}
vhold hold 0 0
vin vctrl 0 dc {vctrl_v} ac 1
xdut vdd 0 vctrl hold lpf

.option method=trap

.control
set num_threads=1
option numdgt=9
ac dec 10 10k 1g

* 398 kHz and 100 MHz on the decade grid
let y = -i(vin)
let w = 2*pi*real(frequency)
let ym = y[16]
let wm = w[16]
let yh = y[40]
let wh = w[40]
let c2 = imag(yh)/wh
let r = 0
let c1 = 0
repeat 4
  let zb = 1/(ym - j(1)*wm*c2)
  let r = real(zb)
  let c1 = -1/(wm*imag(zb))
  let ybh = 1/(r + 1/(j(1)*wh*c1))
  let c2 = (imag(yh) - imag(ybh))/wh
end

* the lumped model must hold over the whole sweep
let yfit = j(1)*w*c2 + 1/(r + 1/(j(1)*w*c1))
let misfit = vecmax(mag(yfit - y)/mag(y))
if misfit > 0.02
  echo lpf: R1 + C1 || C2 misses the admittance by $&misfit
  quit 1
end
if r <= 0 or c1 <= 0 or c2 <= 0
  echo lpf: fit gave a value that is not positive
  quit 1
end

* hold switch: bottom plate voltage over the branch current
let ib = ym - j(1)*wm*c2
let rsw = real(v(xdut.bottom)[16]/ib)

let r1_kohm = r/1e3
let c1_pf = c1*1e12
let c2_pf = c2*1e12
let misfit_pct = misfit*100
echo r1_kohm = $&r1_kohm
echo c1_pf = $&c1_pf
echo c2_pf = $&c2_pf
echo switch_ohm = $&rsw
echo fit_misfit_pct = $&misfit_pct
echo cpu_s = `ps -o times= -p $$`
quit 0
.endc
.end
