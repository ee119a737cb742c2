* lpf block bench: R1, C1, C2 and the hold switch resistance
.include /work/main/build/work/headers/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include /work/main/build/netlist/lpf.spice

vdd vdd 0 {vdd}
vss vss 0 0
vin vctrl 0 dc 0.85 ac 1
vhold hold 0 pwl(0 0 1 0)

xdut vdd vss vctrl hold lpf

.option method=trap

.control
set num_threads=1
op
let vs = v(vdd)
set vsv = $&vs
set failed = 0
echo lpf_table: vctrl r1_ohm c1_pF c2_pF switch_ohm
foreach vc 0.45 0.85 1.25
  alter vin dc = $vc

  * hold asserted: only C2 and the open branch remain
  alter vhold dc = $vsv
  destroy all
  set okflag = 0
  ac lin 1 1meg 1meg
  let chk = length(i(vin))
  set okflag = $&chk
  if $okflag = 0
    set failed = 1
  end
  let w = 2*pi*1e6
  let c2 = imag(-i(vin))/w
  set c2v = $&c2

  * switch closed
  alter vhold dc = 0
  destroy all
  set okflag = 0
  ac lin 1 1meg 1meg
  let chk = length(i(vin))
  set okflag = $&chk
  if $okflag = 0
    set failed = 1
  end
  let w = 2*pi*1e6
  let ybranch = -i(vin) - j(1)*w*$c2v
  let zbranch = 1/ybranch
  let c1 = -1/(w*imag(zbranch))
  let rsw = real(v(xdut.bottom)/ybranch)
  let r1 = real(zbranch) - rsw
  let a1 = real(r1)
  let a2 = real(c1)*1e12
  let a3 = $c2v*1e12
  let a4 = real(rsw)
  set okflag = 0
  let chk = length(a1) + length(a2) + length(a3) + length(a4)
  set okflag = $&chk
  if $okflag < 4
    set failed = 1
  end
  echo lpf_row: $vc $&a1 $&a2 $&a3 $&a4
end
* hold for 10 us: C1 voltage step at assertion, drift, and step at release
alter vin dc = 0.85
alter @vhold[pwl] = [ 0 0 100n 0 100.1n $vsv 10.1u $vsv 10.1001u 0 ]
destroy all
tran 1n 10.4u
let vc1 = v(xdut.zero) - v(xdut.bottom)
let c1_before = 1e3
let c1_held = 1e3
let c1_end = 1e3
let c1_after = 1e3
meas tran c1_before find vc1 at=90n
meas tran c1_held find vc1 at=300n
meas tran c1_end find vc1 at=10.09u
meas tran c1_after find vc1 at=10.39u
if abs(c1_before) + abs(c1_held) + abs(c1_end) + abs(c1_after) > 100
  set failed = 1
end
let step_on = (c1_held - c1_before)*1e3
let drift = (c1_end - c1_held)*1e3
let step_off = (c1_after - c1_end)*1e3
echo lpf_hold_mV: assert $&step_on drift_10us $&drift release $&step_off

if $failed = 1
  echo lpf: an analysis failed
  quit 1
end
quit 0
.endc
.end
