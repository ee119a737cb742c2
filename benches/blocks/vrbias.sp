* vrbias block bench: output currents into diode loads, supply sweep, start-up, enable
.include /work/main/build/work/headers/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include /work/main/build/netlist/vrbias.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vss vss 0 0
ven en 0 pwl(0 0 1u {vdd})

xdut vdd vss en ib_cp ib_vco ib_div ib_bufi ib_bufq vrbias

* block loads, each behind a 0 V ammeter
vmcp ib_cp lcp 0
vmvco lvco ib_vco 0
vmdiv ib_div ldiv 0
vmbi ib_bufi lbi 0
vmbq ib_bufq lbq 0
xlcp lcp lcp vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 mult=2 m=2
xlvco lvco lvco vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 mult=1 m=1
xldiv ldiv ldiv vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 mult=1 m=1
xlbi lbi lbi vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 mult=1 m=1
xlbq lbq lbq vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 mult=1 m=1

.option method=trap klu
.control
set num_threads=1
set failed = 0

* start-up from a supply ramp
tran 1n 3u
meas tran start_cp find i(vmcp) at=3u
meas tran start_vco find i(vmvco) at=3u
let chk = length(start_cp) + length(start_vco)
set okflag = $&chk
if $okflag < 2
  set failed = 1
end
let a1 = start_cp*1e6
let a2 = start_vco*1e6
echo vrbias_startup_uA: ib_cp $&a1 ib_vco $&a2
let vnom = v(vdd)[length(v(vdd)) - 1]
set vnomv = $&vnom

echo vrbias_table: vdd ib_cp ib_vco ib_div ib_bufi ib_bufq supply_uA vr_V
foreach vs 1.71 1.80 1.89
  alter vdd dc = $vs
  alter ven dc = $vs
  destroy all
  set okflag = 0
  op
  let chk = length(i(vmcp))
  set okflag = $&chk
  if $okflag = 0
    set failed = 1
  end
  let c1 = i(vmcp)*1e6
  let c2 = i(vmvco)*1e6
  let c3 = i(vmdiv)*1e6
  let c4 = i(vmbi)*1e6
  let c5 = i(vmbq)*1e6
  let c6 = -i(vdd)*1e6
  let c7 = v(xdut.vr)
  echo vrbias_row: $vs $&c1 $&c2 $&c3 $&c4 $&c5 $&c6 $&c7
end

* enable low
alter vdd dc = $vnomv
alter ven dc = 0
destroy all
set okflag = 0
op
let chk = length(i(vmcp))
set okflag = $&chk
if $okflag = 0
  set failed = 1
end
let off = (abs(i(vmcp)) + abs(i(vmvco)) + abs(i(vmdiv)) + abs(i(vmbi)) + abs(i(vmbq)))*1e9
let offs = -i(vdd)*1e9
echo vrbias_off_nA: outputs $&off supply $&offs
if $failed = 1
  echo vrbias: an analysis failed
  quit 1
end
quit 0
.endc
.end
