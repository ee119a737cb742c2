odilc lock check: the DAC glides under the window comparator with vctrl held at lock

.param lock_v=0.8 t_stop=10u t_max=2n
.option method=trap

vdd vdd 0 {vdd}
vlo lo 0 0
vstop stop 0 {t_stop}
vmax max 0 {t_max}

* vhold stands in for the locked loop, whose pump cancels whatever reaches vctrl: its
* current is the charge that the DAC's open park switch and the comparator put on vctrl
vhold vctrl 0 {lock_v}
xlpf vdd 0 vctrl lo lpf

* the logic's code bits (PWL sources t5 to t0 from the bench) through kit buffers; park open
* and the comparator enabled, as in ACQUIRE and LOCKED
.include lockcheck_codes.spice
vtpk tpk 0 0
vten ten 0 {vdd}
xb5 t5 0 0 vdd vdd c5 sky130_fd_sc_hd__buf_2
xb4 t4 0 0 vdd vdd c4 sky130_fd_sc_hd__buf_2
xb3 t3 0 0 vdd vdd c3 sky130_fd_sc_hd__buf_2
xb2 t2 0 0 vdd vdd c2 sky130_fd_sc_hd__buf_2
xb1 t1 0 0 vdd vdd c1 sky130_fd_sc_hd__buf_2
xb0 t0 0 0 vdd vdd c0 sky130_fd_sc_hd__buf_2
xbpk tpk 0 0 vdd vdd park sky130_fd_sc_hd__buf_2
xben ten 0 0 vdd vdd en sky130_fd_sc_hd__buf_2

xdac vdd 0 c5 c4 c3 c2 c1 c0 park vctrl out dac
xcmp vdd 0 vctrl out en above below wincmp

* the logic's synchronizer inputs
xla above 0 0 vdd vdd la sky130_fd_sc_hd__inv_1
xlb below 0 0 vdd vdd lb sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
let t_end = 0
let t_max = 0
op
let t_end = v(stop)
let t_max = v(max)
tran 100p $&t_end 0 $&t_max
wrdata lockcheck.txt i(vhold) v(out) v(above) v(below)
quit 0
.endc
.end
