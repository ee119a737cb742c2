odilc reference spur: oscillator gain at band 8 near the window centre
* The spur bench puts the corner header, the cell netlists and the coil after the title
* line. The tank carries the divider's input as its load, as in the oscillator bench.

.param vctrl_v=0.80

vddvco vddvco 0 {vdd}
vddbank vddbank 0 {vdd}
vdddiv vdddiv 0 {vdd}
vddbias vddbias 0 {vdd}
ven en 0 {vdd}
vctrl vctrl 0 {vctrl_v}

* bias from the vrbias cell, its other outputs loaded by their blocks' input devices
xbias vddbias 0 en ib_cp ibias divbias ib_bufi ib_bufq vrbias
xload_cp ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=4 nf=1 ad=0.58 as=0.58 pd=8.58 ps=8.58
xload_bufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_bufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tank at band 8: d0 to d7 on
xvco vddvco 0 p n ct vctrl en ibias vco
xcoil p n ct coil
xbank p n 0 0 0 0 0 0 0 0 vddbank vddbank vddbank vddbank vddbank vddbank vddbank vddbank vddbank 0 bank
* tank bus and centre tap wiring of the top level
cw_tp p 0 15f
cw_tn n 0 15f
cw_ct ct 0 10f
xdiv vdddiv 0 p n ip in iq iqb divbias en cmldiv

.ic v(p)=0.55 v(n)=0.45
.option klu method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* each point settles for 5 ns; the 3.5 ps step gives 50 points a cycle
foreach point 0.80 0.90
  alterparam vctrl_v=$point
  reset
  tran 1p 7.5n 5n 3.5p
  let vd = v(p) - v(n)
  wrdata tank_{$point}.txt vd
  destroy all
end
echo cpu_s = `ps -o times= -p $$`
quit 0
.endc
.end
