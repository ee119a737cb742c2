odilc pump's trim loop after a step of its output: extra charge per comparison and pbias, cycle by cycle
* Two copies of the detector and pump run side by side. Each detector compares two copies of
* one clock, so every cycle carries both pulses at zero error, and each pump's output is held
* by a source that steps a quarter period after comparison lead, by +dv in one copy and by -dv
* in the other. Half the difference of their charges is what the step adds to each
* comparison, free of the start and of the square term, and both copies share one time grid.

.param code=4 vout=0.85 dv=3m
.param tref=6.6667n t0=1n tedge=60p lead=2 cycles=30
.param tstep={t0 + lead*tref + tref/4} ramp=0.5n

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {t0} {tedge} {tedge} {tref/2-tedge} {tref})

* en low at first so the flip-flops start in reset
ven en 0 pwl(0 0 0.4n 0 0.5n {vdd})

.subckt trim_rig vdd vss clk en out
* both detector inputs through the inverters that rebuild them beside it
xrefa clk vss vss vdd vdd ref_mid sky130_fd_sc_hd__clkinv_2
xrefb ref_mid vss vss vdd vdd ref sky130_fd_sc_hd__clkinv_4
xfba clk vss vss vdd vdd fb_mid sky130_fd_sc_hd__clkinv_2
xfbb fb_mid vss vss vdd vdd fb sky130_fd_sc_hd__clkinv_4
cw_ref_mid ref_mid 0 20f
cw_fb_mid fb_mid 0 20f
cw_ref ref 0 3f
cw_fb fb 0 3f
xpfd vdd vss ref fb up upb dn dnb en pfd

* pump at the loop's code, wired as in the loop: UP drives the sink, DN the source
vpump3 pump3 0 {vdd*(floor(code/8)>0)}
vpump2 pump2 0 {vdd*(floor(code/4)-2*floor(code/8)>0)}
vpump1 pump1 0 {vdd*(floor(code/2)-2*floor(code/4)>0)}
vpump0 pump0 0 {vdd*(code-2*floor(code/2)>0)}
xbias vdd vss vdd ib_cp ib_vco ib_div ib_bufi ib_bufq vrbias
xcp vdd vss dn dnb up upb pump3 pump2 pump1 pump0 vdd ib_cp out cp
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_ibcp ib_cp 0 30f

* loads of the other bias outputs
xlvco ib_vco ib_vco vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1
xldiv ib_div ib_div vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
xlbi ib_bufi ib_bufi vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
xlbq ib_bufq ib_bufq vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5
.ends

* held outputs, their currents read by vo_rise and vo_fall
xrise vdd vss clk en out_rise trim_rig
xfall vdd vss clk en out_fall trim_rig
vo_rise out_rise held_rise 0
vo_fall out_fall held_fall 0
bheld_rise held_rise 0 v = vout + dv*min(max((time - tstep)/ramp, 0), 1)
bheld_fall held_fall 0 v = vout - dv*min(max((time - tstep)/ramp, 0), 1)

* the control block reads the timing from these
vpar_t0 par_t0 0 {t0}
vpar_tref par_tref 0 {tref}
vpar_lead par_lead 0 {lead}
vpar_cycles par_cycles 0 {cycles}
vpar_dv par_dv 0 {dv}

* Steps between the pulses grow to the 100 ps limit. With the tight truncation tolerance the
* extra charges come within 1 % of a run held to 5 ps steps throughout, at a sixth of its time.
.option method=trap trtol=1

.control
set num_threads=1
option numdgt=9
op
let last = v(par_lead) + v(par_cycles)
let t_stop = v(par_t0) + (last + 0.5)*v(par_tref)
set t0 = "$&v(par_t0)"
set tref = "$&v(par_tref)"
set lead = "$&v(par_lead)"
set last = "$&last"
set dv = "$&v(par_dv)"
tran 10p $&t_stop 0 100p

* Charge of each comparison over half a period about its clock edge, which holds both
* pulses and leaves out the outputs' ramps and their displacement currents.
let q_rise = integ(i(vo_rise))
let q_fall = integ(i(vo_fall))
let k = $lead
while k <= $last
  let ta = $t0 + k*$tref - $tref/4
  let tb = $t0 + k*$tref + $tref/4
  meas tran ra find q_rise at=$&ta
  meas tran rb find q_rise at=$&tb
  meas tran fa find q_fall at=$&ta
  meas tran fb find q_fall at=$&tb
  meas tran pr find v(xrise.xcp.pbias) at=$&ta
  meas tran pf find v(xfall.xcp.pbias) at=$&ta
  let extra = 0.5e15*((rb - ra) - (fb - fa))
  let pbias = 0.5e3*(pr - pf)
  if k = $lead
    let static = 0.5e15*((rb - ra) + (fb - fa))
    echo trim_before_fc = $&extra
    echo trim_static_fc = $&static
  else
    echo trim_q_fc = $&extra
    echo trim_pbias_mv = $&pbias
  end
  let k = k + 1
end
let trim_dv_mv = 1e3*$dv
echo trim_dv_mv = $&trim_dv_mv
set user = `cut -d " " -f 14 /proc/$$/stat`
set system = `cut -d " " -f 15 /proc/$$/stat`
let cpu = ($user + $system)/100
echo cpu_s = $&cpu
quit 0
.endc
.end
