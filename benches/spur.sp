odilc reference spur: phase detector, pump and filter at their static phase offset
* The spur bench puts the corner header and the cell netlists after the title line, and
* reads search.txt, refine.txt and ripple.txt. The three transients run in one deck so that
* the mismatch sample stays the same from the offset search to the ripple run.

.param tref=6.6667n t0=1n tedge=60p
.param d0=0 d1=0 d2=0 d3=0 d4=10p d5=-10p d6=0 d7=0 d8=0 d9=0 d10=0 d11=0

vdd vdd 0 {vdd}
vss vss 0 0

* reference and feedback through kit inverters, feedback moved by its own offset each cycle
vrefs refs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fbs 0 pwl(0 0
+ {t0+d0} 0 {t0+d0+tedge} {vdd} {t0+0.5*tref} {vdd} {t0+0.5*tref+tedge} 0
+ {t0+tref+d1} 0 {t0+tref+d1+tedge} {vdd} {t0+1.5*tref} {vdd} {t0+1.5*tref+tedge} 0
+ {t0+2*tref+d2} 0 {t0+2*tref+d2+tedge} {vdd} {t0+2.5*tref} {vdd} {t0+2.5*tref+tedge} 0
+ {t0+3*tref+d3} 0 {t0+3*tref+d3+tedge} {vdd} {t0+3.5*tref} {vdd} {t0+3.5*tref+tedge} 0
+ {t0+4*tref+d4} 0 {t0+4*tref+d4+tedge} {vdd} {t0+4.5*tref} {vdd} {t0+4.5*tref+tedge} 0
+ {t0+5*tref+d5} 0 {t0+5*tref+d5+tedge} {vdd} {t0+5.5*tref} {vdd} {t0+5.5*tref+tedge} 0
+ {t0+6*tref+d6} 0 {t0+6*tref+d6+tedge} {vdd} {t0+6.5*tref} {vdd} {t0+6.5*tref+tedge} 0
+ {t0+7*tref+d7} 0 {t0+7*tref+d7+tedge} {vdd} {t0+7.5*tref} {vdd} {t0+7.5*tref+tedge} 0
+ {t0+8*tref+d8} 0 {t0+8*tref+d8+tedge} {vdd} {t0+8.5*tref} {vdd} {t0+8.5*tref+tedge} 0
+ {t0+9*tref+d9} 0 {t0+9*tref+d9+tedge} {vdd} {t0+9.5*tref} {vdd} {t0+9.5*tref+tedge} 0
+ {t0+10*tref+d10} 0 {t0+10*tref+d10+tedge} {vdd} {t0+10.5*tref} {vdd} {t0+10.5*tref+tedge} 0
+ {t0+11*tref+d11} 0 {t0+11*tref+d11+tedge} {vdd} {t0+11.5*tref} {vdd} {t0+11.5*tref+tedge} 0)
xrefa refs vss vss vdd vdd refb sky130_fd_sc_hd__clkinv_2
xrefb refb vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_2
xfba fbs vss vss vdd vdd fbb sky130_fd_sc_hd__clkinv_2
xfbb fbb vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_2
ven en 0 pwl(0 0 0.4n 0 0.5n {vdd})

xpfd vdd vss ref fb up upb dn dnb en pfd

* pump at code 7 from its own bias, wired as in the loop, into the filter
xbias vdd vss vdd ib_cp ib_vco ib_div ib_bufi ib_bufq vrbias
xpump vdd vss dn dnb up upb vss vdd vdd vdd vdd ib_cp out cp
vsense out vctrl 0
vhold hold 0 0
xlpf vdd vss vctrl hold lpf
.ic v(vctrl)=0.85

* loads of the other bias outputs
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1
xldiv ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
xlbi ib_bufi ib_bufi vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
xlbq ib_bufq ib_bufq vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5

.option method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* search: charge into the filter at offsets 0, +10 ps, -10 ps and 0 (cycles 3 to 6). The
* pump's trim loop may still be settling, so the drift between the two zero cycles is taken
* out of the other two before the slope is formed.
tran 10p 44.4n 0 10p
let qrun = integ(i(vsense))
meas tran qa3 find qrun at=17.667n
meas tran qa4 find qrun at=24.333n
meas tran qa5 find qrun at=31.0n
meas tran qa6 find qrun at=37.667n
meas tran qa7 find qrun at=44.333n
let qs3 = qa4 - qa3
let drift = (qa7 - qa6 - qs3)/3
let qs4 = qa5 - qa4 - drift
let qs5 = qa6 - qa5 - 2*drift
let qpump = i(vsense)
wrdata search.txt qpump
if qs4 >= qs3 or qs5 <= qs3
  echo spur: the charge does not fall with the phase offset
  quit 1
end
let slope = (qs5 - qs4)/20p
let phi1 = qs3/slope
set slope = $&slope
set phi1 = $&phi1
set q0 = $&qs3
echo first_offset = $phi1

* one more step from a run at that offset (cycle 3)
alterparam d0=$phi1
alterparam d1=$phi1
alterparam d2=$phi1
alterparam d3=$phi1
alterparam d4=$phi1
alterparam d5=$phi1
alterparam d6=$phi1
alterparam d7=$phi1
alterparam d8=$phi1
alterparam d9=$phi1
alterparam d10=$phi1
alterparam d11=$phi1
reset
tran 10p 24.4n 0 10p
let qrun = integ(i(vsense))
meas tran qb3 find qrun at=17.667n
meas tran qb4 find qrun at=24.333n
let qr3 = qb4 - qb3
let qpump = i(vsense)
wrdata refine.txt qpump

* secant through the charges at zero and at the first offset, the slope where they are too close
let secant = $slope
if abs($q0 - qr3) > 0.1*$slope*1p
  let secant = ($q0 - qr3)/$phi1
end
let phi0 = $phi1 + qr3/secant
echo static_offset = $&phi0

* ripple: every cycle at the offset found
alterparam d0=$&phi0
alterparam d1=$&phi0
alterparam d2=$&phi0
alterparam d3=$&phi0
alterparam d4=$&phi0
alterparam d5=$&phi0
alterparam d6=$&phi0
alterparam d7=$&phi0
alterparam d8=$&phi0
alterparam d9=$&phi0
alterparam d10=$&phi0
alterparam d11=$&phi0
reset
tran 10p 78.4n 0 10p
let vc = v(vctrl)
let qpump = i(vsense)
wrdata ripple.txt vc qpump
echo cpu_s = `ps -o times= -p $$`
quit 0
.endc
.end
