odilc V/R bias: pump current against VDD/R_b, corner-stable currents, start-up from power-on
.param vramp=1u

vsup vdd 0 dc {vdd} pwl(0 0 {vramp} {vdd})
vgnd vss 0 0

xdut vdd vss vdd ib_cp ib_vco ib_div ib_bufi ib_bufq vrbias

* each output into the input diode of its block, behind a 0 V ammeter
vmcp ib_cp lcp 0
vmvco lvco ib_vco 0
vmdiv ib_div ldiv 0
vmbi ib_bufi lbi 0
vmbq ib_bufq lbq 0
xlcp lcp lcp vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=2 m=2
xlvco lvco lvco vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
xldiv ldiv ldiv vss vss sky130_fd_pr__nfet_01v8 W=2.86 L=0.15 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
xlbi lbi lbi vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
xlbq lbq lbq vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' mult=1 m=1
cwcp ib_cp vss 30f
cwvco ib_vco vss 30f
cwdiv ib_div vss 30f
cwbi ib_bufi vss 30f
cwbq ib_bufq vss 30f

* a copy of R_b, read at 1 V, gives its value at this corner
vrref rref 0 1
xrref rref 0 0 sky130_fd_pr__res_high_po W=1.41 L=68.44 mult=1 m=1

.option method=trap

.control
set num_threads=1
option numdgt=7
set bad = 0

* settled currents at the corner's supply
op
let ok = length(i(vmcp))
if ok = 0
  set bad = 1
end
let vnom = v(vdd)
let rb = 1/i(vrref)
let rb = abs(rb)
set vnom = "$&vnom"
set rb = "$&rb"
let cp_ua = 1e6*i(vmcp)
let vco_ua = 1e6*i(vmvco)
let div_ua = 1e6*i(vmdiv)
let bi_ua = 1e6*i(vmbi)
let bq_ua = 1e6*i(vmbq)
set cp_ua = "$&cp_ua"
set vco_ua = "$&vco_ua"
set div_ua = "$&div_ua"
set bi_ua = "$&bi_ua"
set bq_ua = "$&bq_ua"
let stable = vector(4)
let stable[0] = vco_ua
let stable[1] = div_ua
let stable[2] = bi_ua
let stable[3] = bq_ua
let low = vecmin(stable)
let high = vecmax(stable)
set low = "$&low"
set high = "$&high"

* the pump current against VDD/(4 R_b) over the supply range
set worst_track = 0
foreach vtest 1.71 1.80 1.89
  alter vsup dc = $vtest
  op
  let ok = length(i(vmcp))
  if ok = 0
    set bad = 1
  end
  let track = 100*(i(vmcp)*$rb/(0.25*v(vdd)) - 1)
  let vr_v = v(xdut.vr)
  echo "vrbias_row: vdd $vtest ib_cp_track $&track % vr $&vr_v V"
  if abs(track) > abs($worst_track)
    set worst_track = "$&track"
  end
end
alter vsup dc = $vnom

* power-on: supply and enable ramp together, currents read 5 us later
tran 2n 6u
let n = length(time)
if n < 100
  set bad = 1
  set start_pct = 0
else
  let start = vector(5)
  let start[0] = i(vmcp)[n-1]*1e6/$cp_ua
  let start[1] = i(vmvco)[n-1]*1e6/$vco_ua
  let start[2] = i(vmdiv)[n-1]*1e6/$div_ua
  let start[3] = i(vmbi)[n-1]*1e6/$bi_ua
  let start[4] = i(vmbq)[n-1]*1e6/$bq_ua
  let start_pct = 100*vecmin(start)
  set start_pct = "$&start_pct"
end

* oscillator reference over temperature, against its own 27 C value
set worst_temp = 0
set vco_27 = 0
foreach t 27 -40 -10 60 95 125
  option temp=$t
  op
  let ok = length(i(vmvco))
  if ok = 0
    set bad = 1
  else
    let vco_t = 1e6*i(vmvco)
    echo "vrbias_temp: temp $t ib_vco $&vco_t uA"
    if $t = 27
      set vco_27 = "$&vco_t"
    else
      let dev = 100*(vco_t/$vco_27 - 1)
      if abs(dev) > abs($worst_temp)
        set worst_temp = "$&dev"
      end
    end
  end
end

if $bad > 0
  echo "vrbias: an analysis did not converge"
  quit 1
end

echo "ib_cp_ua = $cp_ua"
echo "ib_cp_track_pct = $worst_track"
echo "ib_vco_ua = $vco_ua"
echo "ib_vco_temp_pct = $worst_temp"
echo "ib_div_ua = $div_ua"
echo "ib_bufi_ua = $bi_ua"
echo "ib_bufq_ua = $bq_ua"
echo "ib_min_ua = $low"
echo "ib_max_ua = $high"
echo "start_pct = $start_pct"
set user = `cut -d " " -f 14 /proc/$$/stat`
set system = `cut -d " " -f 15 /proc/$$/stat`
let cpu = ($user + $system)/100
echo "cpu_s = $&cpu"
quit 0
.endc
.end
