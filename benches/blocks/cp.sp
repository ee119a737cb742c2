* cp block bench: current per code and up/dn mismatch at out = 0.45, 0.85, 1.25 V
.include /work/main/build/work/headers/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include /work/main/build/netlist/cp.spice

* ib_cp follows vdd/R_b: set it from the vrbias bench at the same corner
* (27.9 uA at tt, 22.1 uA at slow, 35.1 uA at fast)
.param ibcp=28u

vdd vdd 0 {vdd}
vss vss 0 0
iref vdd ibias {ibcp}
vout out 0 0.85
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0
ven en 0 pwl(0 {vdd} 1 {vdd})

.option method=trap

xdut vdd vss up upb dn dnb code3 code2 code1 code0 en ibias out cp

.control
set num_threads=1
op
let vs = v(vdd)
set vsv = $&vs
let ibvec = @iref[dc]
set ibv = $&ibvec
set worst_mismatch = 0
set worst_error = 0
set failed = 0
echo cp_table: vout code i_up_uA i_dn_uA mismatch_pct both_net_uA v_dump supply_uA
foreach vo 0.45 0.85 1.25
  alter vout dc = $vo
  foreach b3 0 1
   foreach b2 0 1
    foreach b1 0 1
     foreach b0 0 1
      let lv = $b3*$vsv
      alter vc3 dc = $&lv
      let lv = $b2*$vsv
      alter vc2 dc = $&lv
      let lv = $b1*$vsv
      alter vc1 dc = $&lv
      let lv = $b0*$vsv
      alter vc0 dc = $&lv

      * up alone
      alter vup dc = $vsv
      alter vupb dc = 0
      alter vdn dc = 0
      alter vdnb dc = $vsv
      destroy all
      set okflag = 0
      op
      let chk = length(i(vout))
      set okflag = $&chk
      if $okflag = 0
        set failed = 1
      end
      let iup = i(vout)
      set iupv = $&iup
      let isup = -i(vdd)
      set isupv = $&isup

      * dn alone
      alter vup dc = 0
      alter vupb dc = $vsv
      alter vdn dc = $vsv
      alter vdnb dc = 0
      destroy all
      set okflag = 0
      op
      let chk = length(i(vout))
      set okflag = $&chk
      if $okflag = 0
        set failed = 1
      end
      let idn = -i(vout)
      set idnv = $&idn

      * both on, as in the reset overlap
      alter vup dc = $vsv
      alter vupb dc = 0
      destroy all
      set okflag = 0
      op
      let chk = length(i(vout))
      set okflag = $&chk
      if $okflag = 0
        set failed = 1
      end
      let code = 8*$b3 + 4*$b2 + 2*$b1 + $b0
      let iup = $iupv
      let idn = $idnv
      let mm = 200*(iup - idn)/(iup + idn)
      let err = 100*((iup + idn)/2/($ibv/2*(8 + code)) - 1)
      let wm = $worst_mismatch
      if abs(mm) > wm
        let wm = abs(mm)
        set worst_mismatch = $&wm
      end
      let we = $worst_error
      if abs(err) > we
        let we = abs(err)
        set worst_error = $&we
      end
      let a1 = iup*1e6
      let a2 = idn*1e6
      let a3 = i(vout)*1e6
      let a4 = $isupv*1e6
      let vdump = v(xdut.dump)
      echo cp_row: $vo $&code $&a1 $&a2 $&mm $&a3 $&vdump $&a4
      alter vdn dc = 0
      alter vdnb dc = $vsv
     end
    end
   end
  end
end

* idle, code 7: supply current for the power budget
alter vc3 dc = 0
alter vc2 dc = $vsv
alter vc1 dc = $vsv
alter vc0 dc = $vsv
alter vout dc = 0.85
alter vup dc = 0
alter vupb dc = $vsv
alter vdn dc = 0
alter vdnb dc = $vsv
destroy all
set okflag = 0
op
let chk = length(i(vout))
set okflag = $&chk
if $okflag = 0
  set failed = 1
end
let idle = -i(vdd)*1e6
set idlev = $&idle

* enable low: no output current
alter ven dc = 0
alter vup dc = $vsv
alter vupb dc = 0
destroy all
set okflag = 0
op
let chk = length(i(vout))
set okflag = $&chk
if $okflag = 0
  set failed = 1
end
let ioff = abs(i(vout))*1e9
let isoff = -i(vdd)*1e6
set ioffv = $&ioff
set isoffv = $&isoff

* wake: en rises at 10 ns with up held on, out current must settle within 2 percent
alter @ven[pwl] = [ 0 0 10n 0 10.1n $vsv ]
destroy all
set okflag = 0
tran 0.1n 400n
let chk = length(i(vout))
set okflag = $&chk
if $okflag = 0
  set failed = 1
end
let ifinal = i(vout)[length(i(vout)) - 1]
let ilow = 0.98*ifinal
let ihigh = 1.02*ifinal
let wake = 1e3
let wake_last_low = 1e3
meas tran wake_last_low when i(vout)=ilow cross=last
let wake_last_high = 1e3
meas tran wake_last_high when i(vout)=ihigh cross=last
if wake_last_low > 100 and wake_last_high > 100
  set failed = 1
end
let wake = 0
if wake_last_low < 100
  let wake = wake_last_low - 10n
end
if wake_last_high < 100
  if wake_last_high - 10n > wake
    let wake = wake_last_high - 10n
  end
end
let wake_ns = wake*1e9

if $failed = 1
  echo cp: an analysis failed
  quit 1
end
echo cp_summary:
echo worst_mismatch_pct: $worst_mismatch
echo worst_current_error_pct: $worst_error
echo idle_supply_code7_uA: $idlev
echo off_current_nA: $ioffv
echo off_supply_uA: $isoffv
echo wake_to_2pct_ns: $&wake_ns
quit 0
.endc
.end
