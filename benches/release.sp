odilc divider release: first feedback edge against its reference edge, I clock phase swept over one period
* refbuf releases tspc16 and tspc8 on a reference edge after the logic drops div_rst_req.
* The phase of the free-running I clock at that edge is swept in eight steps over
* its period. The error is the first feedback edge less the reference edge that the
* detector compares it with, the first rising ref edge after pfd_en rises.

.param fref=150e6 fi=2.4e9 iphase=0

* supplies
Vdig vdd_dig 0 {vdd}
Vclk vdd_clk 0 {vdd}
Vlog vdd_log 0 {vdd}

* reference through the pad inverter
Vref src_ref 0 pulse({vdd} 0 0.5n 80p 80p {0.5/fref-80p} {1/fref})
xpad src_ref 0 0 vdd_clk vdd_clk ref_in sky130_fd_sc_hd__inv_2

* I clock from a kit buffer about as strong as cml2cmos, phase set by iphase (0 to 1)
Vi src_i 0 pulse(0 {vdd} {0.25n + iphase/fi} 50p 50p {0.5/fi-50p} {1/fi})
xibuf src_i 0 0 vdd_clk vdd_clk i sky130_fd_sc_hd__clkbuf_16

* the logic's request flop on clk_log, set at power-up and cleared by the first clk_log edge
Vset set_b 0 pwl(0 0 0.3n 0 0.4n {vdd})
xreq clk_log 0 set_b 0 0 vdd_log vdd_log div_rst_req sky130_fd_sc_hd__dfstp_1
xtree clk_log 0 0 vdd_log vdd_log clk_tree sky130_fd_sc_hd__clkbuf_4

xref vdd_dig 0 ref_in ref_core clk_log div_rst_req div_rst_n pfd_en refbuf
xfb vdd_dig 0 i div_rst_n fb_div tspc16
xcount vdd_dig 0 fb_div div_rst_n div8 tspc8

* the detector's input inverters of the top level
xfbinv1 fb_div 0 0 vdd_dig vdd_dig fb_mid sky130_fd_sc_hd__clkinv_2
xfbinv2 fb_mid 0 0 vdd_dig vdd_dig fb sky130_fd_sc_hd__clkinv_4
xrefinv1 ref_core 0 0 vdd_dig vdd_dig ref_mid sky130_fd_sc_hd__clkinv_2
xrefinv2 ref_mid 0 0 vdd_dig vdd_dig ref sky130_fd_sc_hd__clkinv_4

* detector inputs and enable, logic's div8 sampler, serializer load on I
xup ref vdd_log rstb 0 0 vdd_log vdd_log qu qub sky130_fd_sc_hd__dfrbp_1
xdn fb vdd_log rstb 0 0 vdd_log vdd_log qd qdb sky130_fd_sc_hd__dfrbp_1
xen vdd_log pfd_en 0 0 vdd_log vdd_log rstb sky130_fd_sc_hd__and2_1
xdiv8 clk_log div8 0 0 vdd_log vdd_log div8_q sky130_fd_sc_hd__dfxtp_1
xli i 0 0 vdd_log vdd_log yi sky130_fd_sc_hd__clkinv_4
cw_i i 0 50f
cw_ref_core ref_core 0 20f
cw_fb_div fb_div 0 20f
cw_ref ref 0 3f
cw_fb fb 0 3f

.option method=trap klu

.control
set num_threads=1
let count = 0
let steps = 8
let bad = 0
let early = 1
let late = -1
let period_ref = 1 / 150e6

echo "phase  release_ns  first_fb_ns  error_ps"
while count < steps
  let phase = count / steps
  alterparam iphase = $&phase
  reset
* The first feedback edge comes by 14.5 ns at every corner; one past 17 ns reads as missing,
* which fails the run as an error beyond a third of the period would.
  tran 5p 17n 0 5p
  let half = 0.5 * v(vdd_dig)[length(v(vdd_dig)) - 1]

  let t_rel = -1
  meas tran t_rel when v(div_rst_n)=$&half rise=1
  let t_en = -1
  meas tran t_en when v(pfd_en)=$&half rise=1 from=$&t_rel
  let t_fb = -1
  meas tran t_fb when v(fb)=$&half rise=1 from=$&t_en
  let t_cmp = -1
  meas tran t_cmp when v(ref)=$&half rise=1 from=$&t_en
  if t_rel < 0 | t_en < 0 | t_fb < 0 | t_cmp < 0
    echo "error: release, enable, feedback or reference edge missing at phase $&phase"
    let bad = bad + 1
  else
    let error = t_fb - t_cmp
    if abs(error) > period_ref / 3
      echo "error: first feedback edge $&error s from its reference edge at phase $&phase"
      let bad = bad + 1
    end
    let error_ps = error * 1e12
    let rel_ns = t_rel * 1e9
    let fb_ns = t_fb * 1e9
    echo "$&phase  $&rel_ns  $&fb_ns  $&error_ps"
    if count = 0
      let early = error
      let late = error
    end
    if error < early
      let early = error
    end
    if error > late
      let late = error
    end
  end
  let count = count + 1
end

* toggle margin: the first stage must still divide a 3.0 GHz clock
alterparam fi = 3.0e9
alterparam iphase = 0
reset
tran 5p 20n 0 5p
let half = 0.5 * v(vdd_dig)[length(v(vdd_dig)) - 1]
let t_rel = -1
meas tran t_rel when v(div_rst_n)=$&half rise=1
let t_first = -1
meas tran t_first when v(fb)=$&half rise=1 from=$&t_rel
let t_second = -1
meas tran t_second when v(fb)=$&half rise=2 from=$&t_rel
if t_rel < 0 | t_first < 0 | t_second < 0
  echo "error: no two feedback edges with a 3.0 GHz clock"
  let bad = bad + 1
else
  let ratio = (t_second - t_first) * 3.0e9
end

if bad > 0
  echo "release bench: $&bad check(s) failed"
  quit 1
end
echo "toggle_ratio_3ghz = $&ratio"
let release_early_ps = early * 1e12
let release_late_ps = late * 1e12
echo "release_early_ps = $&release_early_ps"
echo "release_late_ps = $&release_late_ps"
set cpu = `ps h -o times -p $$`
echo "cpu_s = $cpu"
quit 0
.endc
.end
