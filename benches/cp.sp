odilc charge pump: current per code, up/down matching, dump and replica tracking, wake
.param code=7 vout=0.85

vsup vdd 0 {vdd}
vgnd vss 0 0

* pump bias from the V/R bias; its other outputs into the loads their blocks present
xbias vdd vss vdd ib_cp ib_vco ib_div ib_bufi ib_bufq vrbias
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
xldiv ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 W=2.86 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
xlbi ib_bufi ib_bufi vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
xlbq ib_bufq ib_bufq vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
cwcp ib_cp vss 30f

* steering, code and enable through kit cells
vsu su 0 dc 0 pwl(0 0 1 0)
vsd sd 0 dc 0 pwl(0 0 1 0)
vs3 s3 0 dc {vdd*floor(code/8)}
vs2 s2 0 dc {vdd*floor(code/4 - 2*floor(code/8))}
vs1 s1 0 dc {vdd*floor(code/2 - 2*floor(code/4))}
vs0 s0 0 dc {vdd*(code - 2*floor(code/2))}
vsen sen 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
xbu su vss vss vdd vdd up sky130_fd_sc_hd__buf_2
xiu su vss vss vdd vdd upb sky130_fd_sc_hd__inv_2
xbd sd vss vss vdd vdd dn sky130_fd_sc_hd__buf_2
xid sd vss vss vdd vdd dnb sky130_fd_sc_hd__inv_2
xb3 s3 vss vss vdd vdd c3 sky130_fd_sc_hd__buf_1
xb2 s2 vss vss vdd vdd c2 sky130_fd_sc_hd__buf_1
xb1 s1 vss vss vdd vdd c1 sky130_fd_sc_hd__buf_1
xb0 s0 vss vss vdd vdd c0 sky130_fd_sc_hd__buf_1
xben sen vss vss vdd vdd en sky130_fd_sc_hd__buf_1

* a copy of R_b, read at 1 V: the design unit is 14 uA at 1.8 V and R_b = 16.04 kohm (tt)
vrref rref 0 1
xrref rref 0 0 sky130_fd_pr__res_high_po W=1.41 L=68.44 mult=1 m=1

* the filter node is held by the measuring source
vo out 0 dc {vout}

xdut vdd vss up upb dn dnb c3 c2 c1 c0 en ib_cp out cp

.option method=trap

.control
set num_threads=1
option numdgt=7

* the deck's own code and output voltage
op
let vsv = v(vdd)
let code_now = floor((8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0))/vsv + 0.5)
let vout_now = v(out)
let unit = 14e-6*(vsv/1.8)*16.04e3*abs(i(vrref))
set unit = "$&unit"
set vsv = "$&vsv"
set vlist = ( 0.45 0.85 1.25 $&vout_now )
set clist = ( 0 7 15 $&code_now )
set bad = 0
set worst_mm = 0
set worst_err = 0
set worst_rep = 0
set worst_dump = 0
set least_trim = 10000
set icp_at = -1

* every output voltage and code: up alone, down alone, both off
set kv = 0
foreach vnow $vlist
  alter vo dc = $vnow
  set rep_worst = 0
  set dump_worst = 0
  set kc = 0
  foreach cnow $clist
    if $kv < 3 or $kc = 3
      let b3 = floor($cnow/8)
      let b2 = floor($cnow/4) - 2*b3
      let b1 = floor($cnow/2) - 4*b3 - 2*b2
      let b0 = $cnow - 8*b3 - 4*b2 - 2*b1
      let lv = b3*$vsv
      alter vs3 dc = $&lv
      let lv = b2*$vsv
      alter vs2 dc = $&lv
      let lv = b1*$vsv
      alter vs1 dc = $&lv
      let lv = b0*$vsv
      alter vs0 dc = $&lv

      alter vsu dc = $vsv
      alter vsd dc = 0
      op
      let ok = length(i(vo))
      if ok = 0
        set bad = 1
      end
      let val = i(vo)
      set iup = "$&val"

      alter vsu dc = 0
      alter vsd dc = $vsv
      op
      let ok = length(i(vo))
      if ok = 0
        set bad = 1
      end
      let val = -i(vo)
      set idn = "$&val"

      alter vsd dc = 0
      op
      let ok = length(i(vo))
      if ok = 0
        set bad = 1
      end
      let rep_mv = 1e3*(v(xdut.rep) - v(out))
      let dump_mv = 1e3*(v(xdut.dump) - v(out))
      let trim_mv = 1e3*v(xdut.pbias)
      let trim_top = 1e3*(v(xdut.t2) - v(xdut.pbias))
      if trim_top < trim_mv
        let trim_mv = trim_top
      end
      let iup = $iup
      let idn = $idn
      let mm = 200*(iup - idn)/(iup + idn)
      let icp = (iup + idn)/2
      let icp_ua = 1e6*icp
      let iup_ua = 1e6*iup
      let idn_ua = 1e6*idn
      echo "cp_row: out $vnow code $cnow up $&iup_ua uA dn $&idn_ua uA mismatch $&mm % rep-out $&rep_mv mV dump-out $&dump_mv mV trim $&trim_mv mV"
      if $kv = 3
        set icp_at = "$&icp_ua"
      else
        if abs(mm) > $worst_mm
          let val = abs(mm)
          set worst_mm = "$&val"
        end
        if abs(rep_mv) > abs($rep_worst)
          set rep_worst = "$&rep_mv"
        end
        if abs(dump_mv) > abs($dump_worst)
          set dump_worst = "$&dump_mv"
        end
        if trim_mv < $least_trim
          set least_trim = "$&trim_mv"
        end
        if $kv = 1
          let err = 100*(icp/($unit*(8 + $cnow)) - 1)
          set icp_code$cnow = "$&icp_ua"
          if abs(err) > abs($worst_err)
            set worst_err = "$&err"
          end
        end
      end
    end
    let kc = $kc + 1
    set kc = "$&kc"
  end
  if $kv < 3
    set rep_out_$kv = $rep_worst
    set dump_out_$kv = $dump_worst
    if abs($rep_worst) > $worst_rep
      let val = abs($rep_worst)
      set worst_rep = "$&val"
    end
    if abs($dump_worst) > $worst_dump
      let val = abs($dump_worst)
      set worst_dump = "$&val"
    end
  end
  let kv = $kv + 1
  set kv = "$&kv"
end

* wake from en, one side held on, code 15
alter vs3 dc = $vsv
alter vs2 dc = $vsv
alter vs1 dc = $vsv
alter vs0 dc = $vsv
alter vo dc = 0.85
set wake_names = ( en_up en_dn hold_up hold_dn )
set kw = 0
foreach name $wake_names
  if $kw < 2
    alter vsen dc = 0
    alter @vsen[pwl] = [ 0 0 50n 0 50.2n $vsv ]
    let lu = $vsv*(1 - $kw)
    let ld = $vsv*$kw
    alter vsu dc = $&lu
    alter @vsu[pwl] = [ 0 $&lu 1 $&lu ]
    alter vsd dc = $&ld
    alter @vsd[pwl] = [ 0 $&ld 1 $&ld ]
  else

* standby with en high and both sides off, as with the detector held in reset
    alter vsen dc = $vsv
    alter @vsen[pwl] = [ 0 $vsv 1 $vsv ]
    alter vsu dc = 0
    alter vsd dc = 0
    if $kw = 2
      alter @vsu[pwl] = [ 0 0 50n 0 50.2n $vsv ]
      alter @vsd[pwl] = [ 0 0 1 0 ]
    else
      alter @vsu[pwl] = [ 0 0 1 0 ]
      alter @vsd[pwl] = [ 0 0 50n 0 50.2n $vsv ]
    end
  end
  tran 0.5n 1u
  let iout = abs(i(vo))
  let n = length(iout)
  if n < 100
    set bad = 1
    set wake_$name = -1
  else
    let final = mean(iout[n-20,n-1])
    let excess = abs(iout - final) - 0.05*final
    let outside = (excess + abs(excess))/(2*abs(excess) + 1e-18)
    let last = 1e9*(vecmax(outside*time) - 50n)
    set wake_$name = "$&last"
    if final < 50e-6
      set bad = 1
    end
  end
  let kw = $kw + 1
  set kw = "$&kw"
end

if $bad > 0
  echo "cp: an analysis did not converge or gave no current"
  quit 1
end

echo "icp_ua = $icp_at"
echo "icp_code0_ua = $icp_code0"
echo "icp_code7_ua = $icp_code7"
echo "icp_code15_ua = $icp_code15"
echo "icp_err_pct = $worst_err"
echo "mismatch_pct = $worst_mm"
echo "rep_out_045_mv = $rep_out_0"
echo "rep_out_085_mv = $rep_out_1"
echo "rep_out_125_mv = $rep_out_2"
echo "dump_out_045_mv = $dump_out_0"
echo "dump_out_085_mv = $dump_out_1"
echo "dump_out_125_mv = $dump_out_2"
echo "rep_out_mv = $worst_rep"
echo "dump_out_mv = $worst_dump"
echo "trim_rail_mv = $least_trim"
echo "wake_up_ns = $wake_en_up"
echo "wake_dn_ns = $wake_en_dn"
let val = $wake_en_up
if $wake_en_dn > $wake_en_up
  let val = $wake_en_dn
end
echo "wake_ns = $&val"
echo "wake_hold_up_ns = $wake_hold_up"
echo "wake_hold_dn_ns = $wake_hold_dn"
set user = `cut -d " " -f 14 /proc/$$/stat`
set system = `cut -d " " -f 15 /proc/$$/stat`
let cpu = ($user + $system)/100
echo "cpu_s = $&cpu"
quit 0
.endc
.end
