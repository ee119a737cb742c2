odilc phase detector with its pump as load: drive skew, pulse width, net charge and gain near zero
* One transient of eleven reference cycles. Each cycle moves fb by its own phase error, and the
* pump's output is held at the window centre, so every cycle starts from the same state and its
* charge is read on its own. Cycles 0 to 2 let the bias settle.

.param tref=6.6667n t0=1n tedge=60p
.param d3=0 d4=5p d5=-5p d6=20p d7=-20p d8=0 d9=400p d10=-400p

vdd vdd 0 {vdd}
vss vss 0 0

* reference and feedback through kit inverters
vrefs refs 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})
vfbs fbs 0 pwl(0 0
+ {t0} 0 {t0+tedge} {vdd} {t0+tref/2} {vdd} {t0+tref/2+tedge} 0
+ {t0+tref} 0 {t0+tref+tedge} {vdd} {t0+1.5*tref} {vdd} {t0+1.5*tref+tedge} 0
+ {t0+2*tref} 0 {t0+2*tref+tedge} {vdd} {t0+2.5*tref} {vdd} {t0+2.5*tref+tedge} 0
+ {t0+3*tref+d3} 0 {t0+3*tref+d3+tedge} {vdd} {t0+3.5*tref} {vdd} {t0+3.5*tref+tedge} 0
+ {t0+4*tref+d4} 0 {t0+4*tref+d4+tedge} {vdd} {t0+4.5*tref} {vdd} {t0+4.5*tref+tedge} 0
+ {t0+5*tref+d5} 0 {t0+5*tref+d5+tedge} {vdd} {t0+5.5*tref} {vdd} {t0+5.5*tref+tedge} 0
+ {t0+6*tref+d6} 0 {t0+6*tref+d6+tedge} {vdd} {t0+6.5*tref} {vdd} {t0+6.5*tref+tedge} 0
+ {t0+7*tref+d7} 0 {t0+7*tref+d7+tedge} {vdd} {t0+7.5*tref} {vdd} {t0+7.5*tref+tedge} 0
+ {t0+8*tref+d8} 0 {t0+8*tref+d8+tedge} {vdd} {t0+8.5*tref} {vdd} {t0+8.5*tref+tedge} 0
+ {t0+9*tref+d9} 0 {t0+9*tref+d9+tedge} {vdd} {t0+9.5*tref} {vdd} {t0+9.5*tref+tedge} 0
+ {t0+10*tref+d10} 0 {t0+10*tref+d10+tedge} {vdd} {t0+10.5*tref} {vdd} {t0+10.5*tref+tedge} 0)
xrefa refs vss vss vdd vdd refb sky130_fd_sc_hd__clkinv_2
xrefb refb vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_2
xfba fbs vss vss vdd vdd fbb sky130_fd_sc_hd__clkinv_2
xfbb fbb vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_2

* en low at first so both flip-flops start in reset
ven en 0 pwl(0 0 0.4n 0 0.5n {vdd})

xdut vdd vss ref fb up upb dn dnb en pfd

* pump at code 7, wired as in the loop: UP drives the sink, DN the source
xbias vdd vss vdd ib_cp ib_vco ib_div ib_bufi ib_bufq vrbias
xload vdd vss dn dnb up upb vss vdd vdd vdd vdd ib_cp out cp
vout out 0 0.85

* loads of the other bias outputs
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1
xldiv ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
xlbi ib_bufi ib_bufi vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
xlbq ib_bufq ib_bufq vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5

.option method=trap
.control
set num_threads=1
tran 10p 71.2n 0 10p
let half = 0.5*v(vdd)[0]

* charge into the held output, one window a cycle centred on its reference edge. The
* running integral is taken over every time point, which a windowed integ measure is not.
let qout = integ(i(vout))
meas tran qat3 find qout at=17.667n
meas tran qat4 find qout at=24.333n
meas tran qat5 find qout at=31.0n
meas tran qat6 find qout at=37.667n
meas tran qat7 find qout at=44.333n
meas tran qat8 find qout at=51.0n
meas tran qat9 find qout at=57.667n
meas tran qat10 find qout at=64.333n
meas tran qat11 find qout at=71.0n
let q3 = qat4 - qat3
let q4 = qat5 - qat4
let q5 = qat6 - qat5
let q6 = qat7 - qat6
let q7 = qat8 - qat7
let q8 = qat9 - qat8
let q9 = qat10 - qat9
let q10 = qat11 - qat10

* edges at the two cycles with zero phase error, rise k+1 in cycle k
foreach k 4 9
  meas tran up_on_$k when v(up)=half rise=$k
  meas tran upb_off_$k when v(upb)=half fall=$k
  meas tran up_off_$k when v(up)=half fall=$k
  meas tran upb_on_$k when v(upb)=half rise=$k
  meas tran dn_on_$k when v(dn)=half rise=$k
  meas tran dnb_off_$k when v(dnb)=half fall=$k
  meas tran dn_off_$k when v(dn)=half fall=$k
  meas tran dnb_on_$k when v(dnb)=half rise=$k
  meas tran up_x1_$k when v(up)=v(upb) rise=$k
  meas tran up_x2_$k when v(up)=v(upb) fall=$k
  meas tran dn_x1_$k when v(dn)=v(dnb) rise=$k
  meas tran dn_x2_$k when v(dn)=v(dnb) fall=$k
  meas tran qd_on_$k when v(xdut.qd)=half rise=$k
  meas tran qu_on_$k when v(xdut.qu)=half rise=$k
  meas tran rst_$k when v(xdut.rstb)=half fall=$k
end

* every edge must be found: a failed measure voids the run, and so does the check below
let up_skew = 0
let dn_skew = 0
let pulse = 1
let reset_delay = 0
let found = 0
foreach k 4 9
  let times = vector(15)
  let times[0] = up_on_$k
  let times[1] = upb_off_$k
  let times[2] = up_off_$k
  let times[3] = upb_on_$k
  let times[4] = dn_on_$k
  let times[5] = dnb_off_$k
  let times[6] = dn_off_$k
  let times[7] = dnb_on_$k
  let times[8] = up_x1_$k
  let times[9] = up_x2_$k
  let times[10] = dn_x1_$k
  let times[11] = dn_x2_$k
  let times[12] = qd_on_$k
  let times[13] = qu_on_$k
  let times[14] = rst_$k
  if vecmin(times) > 0
    let found = found + 1
  end
  let up_skew = max(up_skew, max(abs(upb_off_$k - up_on_$k), abs(upb_on_$k - up_off_$k)))
  let dn_skew = max(dn_skew, max(abs(dnb_off_$k - dn_on_$k), abs(dnb_on_$k - dn_off_$k)))
  let pulse = min(pulse, min(up_off_$k - up_on_$k, dn_off_$k - dn_on_$k))
  let reset_delay = max(reset_delay, rst_$k - max(qd_on_$k, qu_on_$k))
end
if found < 2
  echo pfd: an edge was not found
  quit 1
end

* levels at which each pair crosses; make-before-break is above half supply for the nfet
* pair (up) and below it for the pfet pair (dn)
let up_cross = 2
let dn_cross = 0
foreach point up_x1_4 up_x2_4 up_x1_9 up_x2_9
  let at = $point
  meas tran level find v(up) at=$&at
  let up_cross = min(up_cross, level)
end
foreach point dn_x1_4 dn_x2_4 dn_x1_9 dn_x2_9
  let at = $point
  meas tran level find v(dn) at=$&at
  let dn_cross = max(dn_cross, level)
end

let charges = vector(8)
let charges[0] = q3
let charges[1] = q4
let charges[2] = q5
let charges[3] = q6
let charges[4] = q7
let charges[5] = q8
let charges[6] = q9
let charges[7] = q10
if vecmin(abs(charges)) = 0
  echo pfd: a charge window is empty
  quit 1
end

* gain against each side's current, taken from the 400 ps cycles
let q0 = 0.5*(q3 + q8)
let i_sink = -(q9 - q0)/400p
let i_source = (q10 - q0)/400p
if i_sink < 20u or i_source < 20u
  echo pfd: the pump gives no current
  quit 1
end
let g5 = -(q4 - q0)/(i_sink*5p)
let gm5 = (q5 - q0)/(i_source*5p)
let g20 = -(q6 - q0)/(i_sink*20p)
let gm20 = (q7 - q0)/(i_source*20p)
let gain_error = max(max(abs(g5 - 1), abs(gm5 - 1)), max(abs(g20 - 1), abs(gm20 - 1)))

let up_upb_skew_ps = up_skew*1e12
let dn_dnb_skew_ps = dn_skew*1e12
let min_pulse_ps = pulse*1e12
let reset_delay_ps = reset_delay*1e12
let up_cross_pct = 100*up_cross/v(vdd)[0]
let dn_cross_pct = 100*dn_cross/v(vdd)[0]
let net_charge_fc = q0*1e15
let repeat_fc = (q8 - q3)*1e15
let icp_sink_ua = i_sink*1e6
let icp_source_ua = i_source*1e6
let gain_error_pct = gain_error*100
let gain_5ps = 0.5*(g5 + gm5)
let gain_20ps = 0.5*(g20 + gm20)
echo up_upb_skew_ps = $&up_upb_skew_ps
echo dn_dnb_skew_ps = $&dn_dnb_skew_ps
echo up_cross_pct = $&up_cross_pct
echo dn_cross_pct = $&dn_cross_pct
echo min_pulse_ps = $&min_pulse_ps
echo reset_delay_ps = $&reset_delay_ps
echo net_charge_fc = $&net_charge_fc
echo repeat_fc = $&repeat_fc
echo icp_sink_ua = $&icp_sink_ua
echo icp_source_ua = $&icp_source_ua
echo gain_5ps = $&gain_5ps
echo gain_20ps = $&gain_20ps
echo gain_error_pct = $&gain_error_pct
echo cpu_s = `ps -o times= -p $$`
quit 0
.endc
.end
