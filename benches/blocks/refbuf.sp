refbuf block bench: release sequence, logic clock and delays
.include /work/main/build/work/headers/tt.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include /work/main/build/netlist/refbuf.spice

.param period=6.6667n

* supplies, the cell on its own source
Vdd vdd 0 {vdd}
Vdut vdd_dut 0 {vdd}
Vss vss 0 0

* 150 MHz reference through the pad inverter
Vsrc src 0 PULSE(0 {vdd} 1n 60p 60p {period/2-60p} {period})
Xpad src vss vss vdd vdd ref_in sky130_fd_sc_hd__inv_2

* reset request: high at power-up, falls 1.3 ns after a rising ref edge (as from the logic),
* asserted again mid-cycle at 45 ns and released after the edge near 57.7 ns
Vreq div_rst_req 0 PWL(0 {vdd} 19n {vdd} 19.1n 0 45n 0 45.1n {vdd} 59n {vdd} 59.1n 0)

Xdut vdd_dut vss ref_in ref clk_log div_rst_req div_rst_n pfd_en refbuf

* loads: PFD flop clock and enable, logic clock buffer, two TSPC reset inputs
Xpfd ref vdd pfd_en vss vss vdd vdd pfd_q sky130_fd_sc_hd__dfrtp_1
Xlog clk_log vss vss vdd vdd clk_tree sky130_fd_sc_hd__clkbuf_4
Cdiv div_rst_n 0 20f

.option method=trap klu
.control
set num_threads=1
tran 5p 90n 0 10p
let supply = mean(v(vdd))
let half = supply / 2
let bad = 0

* delay ref_in -> ref at the third edges
let d_ref_rise = -999
meas tran d_ref_rise trig v(ref_in) val=$&half rise=3 targ v(ref) val=$&half rise=3
if d_ref_rise = -999
  let bad = bad + 1
end
let d_ref_fall = -999
meas tran d_ref_fall trig v(ref_in) val=$&half fall=3 targ v(ref) val=$&half fall=3
if d_ref_fall = -999
  let bad = bad + 1
end

* first release
let t_req = -999
meas tran t_req when v(div_rst_req)=$&half fall=1
let t_edge = -999
meas tran t_edge when v(ref)=$&half rise=1 from=$&t_req
let t_rel = -999
meas tran t_rel when v(div_rst_n)=$&half rise=1
let t_fall = -999
meas tran t_fall when v(ref)=$&half fall=1 from=$&t_rel
let t_en = -999
meas tran t_en when v(pfd_en)=$&half rise=1
if t_req = -999 | t_edge = -999 | t_rel = -999 | t_fall = -999 | t_en = -999
  let bad = bad + 1
end
let d_release = t_rel - t_edge
let d_enable = t_en - t_fall
print d_release d_enable

* the release must follow the first rising edge after the request falls, and the
* enable the first falling edge after the release
if d_release < 0 | d_release > 1n | d_enable < 0 | d_enable > 1n
  echo "error: release sequence out of order"
  let bad = bad + 1
end

* both outputs low from power-up while the request is high
let v_rst0 = -999
meas tran v_rst0 find v(div_rst_n) at=15n
let v_en0 = -999
meas tran v_en0 find v(pfd_en) at=15n
if v_rst0 = -999 | v_en0 = -999 | v_rst0 > 0.1 | v_en0 > 0.1
  echo "error: outputs not held low at power-up"
  let bad = bad + 1
end

* asynchronous assertion mid-cycle
let t_req2 = -999
meas tran t_req2 when v(div_rst_req)=$&half rise=1
let t_rst2 = -999
meas tran t_rst2 when v(div_rst_n)=$&half fall=1
let t_dis2 = -999
meas tran t_dis2 when v(pfd_en)=$&half fall=1
if t_req2 = -999 | t_rst2 = -999 | t_dis2 = -999
  let bad = bad + 1
end
let d_assert = t_rst2 - t_req2
let d_disable = t_dis2 - t_req2
print d_assert d_disable
if d_assert > 1n | d_disable > 1n
  echo "error: reset not asserted at once"
  let bad = bad + 1
end

* second release
let t_req3 = -999
meas tran t_req3 when v(div_rst_req)=$&half fall=2
let t_edge3 = -999
meas tran t_edge3 when v(ref)=$&half rise=1 from=$&t_req3
let t_rel3 = -999
meas tran t_rel3 when v(div_rst_n)=$&half rise=2
let t_fall3 = -999
meas tran t_fall3 when v(ref)=$&half fall=1 from=$&t_rel3
let t_en3 = -999
meas tran t_en3 when v(pfd_en)=$&half rise=2
if t_req3 = -999 | t_edge3 = -999 | t_rel3 = -999 | t_fall3 = -999 | t_en3 = -999
  let bad = bad + 1
end
let d_release3 = t_rel3 - t_edge3
let d_enable3 = t_en3 - t_fall3
print d_release3 d_enable3
if d_release3 < 0 | d_release3 > 1n | d_enable3 < 0 | d_enable3 > 1n
  echo "error: second release sequence out of order"
  let bad = bad + 1
end

* logic clock at ref / 2
let t_log1 = -999
meas tran t_log1 when v(clk_log)=$&half rise=2
let t_log4 = -999
meas tran t_log4 when v(clk_log)=$&half rise=5
if t_log1 = -999 | t_log4 = -999
  let bad = bad + 1
end
let f_log = 3 / (t_log4 - t_log1)
print f_log
if abs(f_log - 75e6) > 0.5e6
  echo "error: clk_log is not ref / 2"
  let bad = bad + 1
end

* cell supply current over two reference periods, request low
let i_vdd = -999
meas tran i_vdd avg i(Vdut) from=30n to=43.333n
if i_vdd = -999
  let bad = bad + 1
end
let p_uw = -i_vdd * supply * 1e6
print p_uw

wrdata build/work/refdac/refbuf_wave.txt v(ref_in) v(ref) v(clk_log) v(div_rst_req) v(div_rst_n) v(pfd_en)
if bad > 0
  echo "refbuf bench: $&bad check(s) failed"
  quit 1
end
echo "refbuf bench: all checks passed"
quit 0
.endc
.end
