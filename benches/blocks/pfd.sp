* pfd block bench: reset pulse, up/dn alignment, enable
.include /work/main/build/work/headers/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include /work/main/build/netlist/pfd.spice
.include /work/main/build/netlist/cp.spice

* ibcp as in the cp bench
.param ibcp=28u
.param tref=6.6667n tlag=200p

vdd vdd 0 {vdd}
vss vss 0 0

* clock sources through kit inverters for real edges
vref refs 0 pulse(0 {vdd} 1n 60p 60p {tref/2-60p} {tref})
vfb fbs 0 pulse(0 {vdd} {1n+tlag} 60p 60p {tref/2-60p} {tref})
* en starts low so that both flops begin reset
ven en 0 pwl(0 0 0.4n 0 0.5n {vdd} 40n {vdd} 40.1n 0)
xiref refs vss vss vdd vdd refb sky130_fd_sc_hd__clkinv_2
xiref2 refb vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_2
xifb fbs vss vss vdd vdd fbb sky130_fd_sc_hd__clkinv_2
xifb2 fbb vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_2

* own supply, for the current
vpfd vddpfd 0 {vdd}
xdut vddpfd vss ref fb up upb dn dnb en pfd

* the pump as load, code 7, output held at the window centre
iref vdd ibias {ibcp}
vout out 0 0.85
vc3 code3 0 0
vc1 code2 0 {vdd}
xpump vdd vss up upb dn dnb code3 code2 code2 code2 vdd ibias out cp

.option method=trap klu
.control
set num_threads=1
tran 2p 60n
let half = 0.5*v(vdd)[0]

* a failed meas keeps the preset 1e3, caught below
foreach name supply_avg reset_delay q_lag up_width dn_width up_dn_skew up_upb_skew dn_dnb_skew ref_to_up fb_to_dn up_max_off dn_max_off
  let $name = 1e3
end

* second cycle: fb lags ref by tlag
meas tran up_width trig v(up) val=half rise=2 targ v(up) val=half fall=2
meas tran dn_width trig v(dn) val=half rise=2 targ v(dn) val=half fall=2
meas tran up_dn_skew trig v(up) val=half rise=2 targ v(dn) val=half rise=2
meas tran up_upb_skew trig v(up) val=half rise=2 targ v(upb) val=half fall=2
meas tran dn_dnb_skew trig v(dn) val=half rise=2 targ v(dnb) val=half fall=2
meas tran ref_to_up trig v(ref) val=half rise=2 targ v(up) val=half rise=2
meas tran fb_to_dn trig v(fb) val=half rise=2 targ v(dn) val=half rise=2

* supply current over two cycles with fb lagging
meas tran supply_avg avg i(vpfd) from=13.3n to=26.6n

* reset delay: the later flop output to the reset line
meas tran reset_delay trig v(xdut.qd) val=half rise=2 targ v(xdut.rstb) val=half fall=2

* charge into the output over the third cycle
meas tran q_lag integ i(vout) from=13.3n to=19.3n

* en low from 40 ns: no pulse may appear after 42 ns
meas tran up_max_off max v(up) from=42n to=60n
meas tran dn_max_off max v(dn) from=42n to=60n

let total = abs(supply_avg) + abs(reset_delay) + abs(q_lag) + abs(up_width) + abs(dn_width) + abs(up_dn_skew) + abs(up_upb_skew) + abs(dn_dnb_skew)
let total = total + abs(ref_to_up) + abs(fb_to_dn) + abs(up_max_off) + abs(dn_max_off)
if total > 100
  echo pfd: measurement failed
  quit 1
end
let reset_width = dn_width
let delay_skew = fb_to_dn - ref_to_up
let q_lag_fC = q_lag*1e15
let pfd_supply_uA = -supply_avg*1e6
print pfd_supply_uA reset_delay q_lag_fC up_width dn_width reset_width up_dn_skew up_upb_skew dn_dnb_skew ref_to_up fb_to_dn delay_skew up_max_off dn_max_off

* zero phase error: the net charge gives the static offset
alterparam tlag=0
reset
tran 2p 30n
let half = 0.5*v(vdd)[0]
foreach name q_zero zero_up_width zero_dn_width
  let $name = 1e3
end
meas tran q_zero integ i(vout) from=13.3n to=19.3n
meas tran zero_up_width trig v(up) val=half rise=2 targ v(up) val=half fall=2
meas tran zero_dn_width trig v(dn) val=half rise=2 targ v(dn) val=half fall=2
if abs(q_zero) + abs(zero_up_width) + abs(zero_dn_width) > 100
  echo pfd: measurement failed
  quit 1
end
let q_zero_fC = q_zero*1e15
print q_zero_fC zero_up_width zero_dn_width
quit 0
.endc
.end
