odilc refbuf: logic clock, divider release on a reference edge and detector enable, released twice
* The request comes from a flop on clk_log, as in the logic. It is set at power-up,
* dropped at the first clk_log edge, raised again at the clk_log edge after 30 ns and
* dropped at the clk_log edge after 45 ns.

.param fref=150e6

* supplies, the cell on its own source
Vdut vdd_dut 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* reference through the pad inverter; ref rises at about 0.8 ns and every period after it
Vref src_ref 0 pulse({vdd} 0 0.5n 80p 80p {0.5/fref-80p} {1/fref})
xpad src_ref 0 0 vdd_drv vdd_drv ref_in sky130_fd_sc_hd__inv_2

* the logic's request flop
Vset set_b 0 pwl(0 0 0.3n 0 0.4n {vdd})
Vreq req_d 0 pwl(0 0 30n 0 30.1n {vdd} 45n {vdd} 45.1n 0)
xreq clk_log req_d set_b 0 0 vdd_drv vdd_drv div_rst_req sky130_fd_sc_hd__dfstp_1
xtree clk_log 0 0 vdd_drv vdd_drv clk_tree sky130_fd_sc_hd__clkbuf_4

xdut vdd_dut 0 ref_in ref clk_log div_rst_req div_rst_n pfd_en refbuf

* loads: detector clock and enable, both dividers' reset inputs (clocks idle)
xup ref vdd_drv rstb 0 0 vdd_drv vdd_drv qu qub sky130_fd_sc_hd__dfrbp_1
xen vdd_drv pfd_en 0 0 vdd_drv vdd_drv rstb sky130_fd_sc_hd__and2_1
xfb vdd_drv 0 0 div_rst_n fb tspc16
xcount vdd_drv 0 0 div_rst_n div8 tspc8
cw_ref ref 0 20f

.option method=trap klu

.control
set num_threads=1
tran 5p 70n 0 10p
let supply = v(vdd_dut)[length(v(vdd_dut)) - 1]
let half = 0.5 * supply
let period = 1 / 150e6
let bad = 0

* held low from power-up while the request is high
let low_rst = -1
meas tran low_rst max v(div_rst_n) from=0.5n to=2n
let low_en = -1
meas tran low_en max v(pfd_en) from=0.5n to=2n
if low_rst < 0 | low_en < 0 | low_rst > 0.1 * supply | low_en > 0.1 * supply
  echo "error: div_rst_n or pfd_en not held low at power-up"
  let bad = bad + 1
end

* each release: latency from its rising ref edge, and the enable after the next falling edge
let release_ps = vector(2)
let enable_ps = vector(2)
let margin_ps = vector(2)
let n = 0
while n < 2
  let k = n + 1
  let t_drop = -1
  meas tran t_drop when v(div_rst_req)=$&half fall=$&k
  let t_rel = -1
  meas tran t_rel when v(div_rst_n)=$&half rise=$&k
  let t_en = -1
  meas tran t_en when v(pfd_en)=$&half rise=$&k
  let t_edge = -1
  meas tran t_edge when v(ref)=$&half rise=1 from=$&t_drop
  let t_fall = -1
  meas tran t_fall when v(ref)=$&half fall=1 from=$&t_rel
  let t_next = -1
  meas tran t_next when v(ref)=$&half rise=1 from=$&t_fall
  if t_drop < 0 | t_rel < 0 | t_en < 0 | t_edge < 0 | t_fall < 0 | t_next < 0
    echo "error: release $&k incomplete"
    let bad = bad + 1
  else
    let release_ps[n] = (t_rel - t_edge) * 1e12
    let enable_ps[n] = (t_en - t_fall) * 1e12
    let margin_ps[n] = (t_next - t_en) * 1e12
  end
  let n = n + 1
end

* assertion from the request, at once
let t_req = -1
meas tran t_req when v(div_rst_req)=$&half rise=1 from=5n
let t_low = -1
meas tran t_low when v(div_rst_n)=$&half fall=1
let t_off = -1
meas tran t_off when v(pfd_en)=$&half fall=1
if t_req < 0 | t_low < 0 | t_off < 0
  echo "error: reset not asserted"
  let bad = bad + 1
else
  let assert_ps = (max(t_low, t_off) - t_req) * 1e12
end

* logic clock over four of its periods
let t_log1 = -1
meas tran t_log1 when v(clk_log)=$&half rise=1 from=5n
let t_log5 = -1
meas tran t_log5 when v(clk_log)=$&half rise=5 from=5n
if t_log1 < 0 | t_log5 < 0
  echo "error: clk_log does not toggle"
  let bad = bad + 1
else
  let clk_log_ratio = (t_log5 - t_log1) / (4 * period)
end

* cell supply over two reference periods
let i_dut = -1
meas tran i_dut avg i(Vdut) from=50n to=63.333n
if i_dut = -1
  let bad = bad + 1
end

if bad > 0
  echo "refbuf bench: $&bad check(s) failed"
  quit 1
end
let first_release = release_ps[0]
let second_release = release_ps[1]
let first_enable = enable_ps[0]
let second_enable = enable_ps[1]
let first_margin = margin_ps[0]
let second_margin = margin_ps[1]
let power_uw = -i_dut * supply * 1e6
echo "clk_log_ratio = $&clk_log_ratio"
echo "release_latency_ps = $&first_release"
echo "release_latency_ps = $&second_release"
echo "pfd_en_delay_ps = $&first_enable"
echo "pfd_en_delay_ps = $&second_enable"
echo "pfd_en_margin_ps = $&first_margin"
echo "pfd_en_margin_ps = $&second_margin"
echo "assert_ps = $&assert_ps"
echo "power_uw = $&power_uw"
set cpu = `ps h -o times -p $$`
echo "cpu_s = $cpu"
quit 0
.endc
.end
