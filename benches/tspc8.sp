odilc tspc8: divide-by-8 of the feedback clock, held in reset and released twice

.param fref=150e6 trel1=10.4n tassert=175n trel2=185.4n tstop=250n

* supplies
Vdig vdd_dig 0 {vdd}
Vdrv vdd_drv 0 {vdd}

* fb as tspc16 gives it: high in reset, first fall 6 I-cycles after the release, then 150 MHz
Vfb src_fb 0 pulse(0 {vdd} {trel1+2.5n} 80p 80p {0.5/fref-80p} {1/fref})
xfbdrv src_fb 0 0 vdd_drv vdd_drv fb sky130_fd_sc_hd__clkinv_2

* div_rst_n from refbuf's buffer; the second reset is asserted while fb runs
Vrst src_rst 0 pwl(0 0 {trel1} 0 {trel1+100p} {vdd} {tassert} {vdd} {tassert+100p} 0 {trel2} 0 {trel2+100p} {vdd})
xrstdrv src_rst 0 0 vdd_drv vdd_drv div_rst_n sky130_fd_sc_hd__buf_4

xdut vdd_dig 0 fb div_rst_n div8 tspc8

* fb also clocks the detector; div8 goes to the logic's sampling flop
xdn fb vdd_drv vdd_drv 0 0 vdd_drv vdd_drv qd qdb sky130_fd_sc_hd__dfrbp_1
xlog clk_sample div8 0 0 vdd_drv vdd_drv div8_q sky130_fd_sc_hd__dfxtp_1
Vsample clk_sample 0 0
cw_fb fb 0 20f
cw_div8 div8 0 20f

.option method=trap klu

.control
set num_threads=1
tran 10p 250n 0 20p
let supply = v(vdd_dig)[length(v(vdd_dig)) - 1]
let half = 0.5 * supply
let bad = 0

* div8 held high through each reset
let held1 = -1
meas tran held1 min v(div8) from=1n to=10n
let held2 = -1
meas tran held2 min v(div8) from=177n to=185n
if held1 < 0 | held2 < 0
  echo "error: div8 level in reset not measured"
  let bad = bad + 1
else
  let reset_level_pct = 100 * min(held1, held2) / supply
end

* fb rising edges from each release up to the first div8 rising edge
let rel = vector(2)
let rel[0] = 10.4e-9
let rel[1] = 185.4e-9
let edges = vector(2)
let n = 0
while n < 2
  let from = rel[n]
  let t_fb = -1
  meas tran t_fb when v(fb)=$&half rise=1 from=$&from
  let t_div = -1
  meas tran t_div when v(div8)=$&half rise=1 from=$&from
  if t_fb < 0 | t_div < 0
    echo "error: no feedback or div8 edge after release $&n"
    let bad = bad + 1
  else
    let edges[n] = 1 + floor((t_div - t_fb) * 150e6 + 0.5)
  end
  let n = n + 1
end

* ratio over two div8 periods after the first release
let t_a = -1
meas tran t_a when v(div8)=$&half rise=1 from=10.4e-9
let t_b = -1
meas tran t_b when v(div8)=$&half rise=3 from=10.4e-9
if t_a < 0 | t_b < 0
  echo "error: fewer than three div8 edges"
  let bad = bad + 1
else
  let ratio = (t_b - t_a) * 150e6 / 2
end

if bad > 0
  echo "tspc8 bench: $&bad check(s) failed"
  quit 1
end
let first_edges = edges[0]
let second_edges = edges[1]
echo "div8_ratio = $&ratio"
echo "div8_first_edges = $&first_edges"
echo "div8_first_edges = $&second_edges"
echo "div8_reset_level_pct = $&reset_level_pct"
set cpu = `ps h -o times -p $$`
echo "cpu_s = $cpu"
quit 0
.endc
.end
