* odilc sleep and wake: the whole transistor core around the control logic
* The driver includes the corner header, the leaf cells, the coil, netlist/odilc_top.spice,
* the logic section and a stimulus file that defines ref_src, the logic's pins and the .params.

* supplies, one for each block's supply pin
vosc vdd_osc 0 {vdd}
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
vdig vdd_dig 0 {vdd}
vcp vdd_cp 0 {vdd}
vbias vdd_bias 0 {vdd}
vdac vdd_dac 0 {vdd}
vstim vdd_stim 0 {vdd}

* reference through a kit inverter
xrefdrv ref_src 0 0 vdd_stim vdd_stim ref_in sky130_fd_sc_hd__inv_2
cref_in ref_in 0 20f

xdut vdd_osc vdd_div vdd_buf vdd_dig vdd_cp vdd_bias vdd_dac 0
+ ref_in clk_log div8 i ib q qb
+ band15 band14 band13 band12 band11 band10 band9 band8
+ band7 band6 band5 band4 band3 band2 band1 band0
+ pump3 pump2 pump1 pump0 dac5 dac4 dac3 dac2 dac1 dac0
+ bias_en osc_en pump_en hold park cmp_en div_rst_req above below odilc

* serializer load on each clock phase: one clkinv_4 input and 50 fF of wire
xli i 0 0 vdd_stim vdd_stim li_y sky130_fd_sc_hd__clkinv_4
xlib ib 0 0 vdd_stim vdd_stim lib_y sky130_fd_sc_hd__clkinv_4
xlq q 0 0 vdd_stim vdd_stim lq_y sky130_fd_sc_hd__clkinv_4
xlqb qb 0 0 vdd_stim vdd_stim lqb_y sky130_fd_sc_hd__clkinv_4
cwi i 0 50f
cwib ib 0 50f
cwq q 0 50f
cwqb qb 0 50f

* logic inputs
xlclk clk_log 0 0 vdd_stim vdd_stim lclk_y sky130_fd_sc_hd__inv_1
xldiv8 div8 0 0 vdd_stim vdd_stim ldiv8_y sky130_fd_sc_hd__inv_1
xlabove above 0 0 vdd_stim vdd_stim labove_y sky130_fd_sc_hd__inv_1
xlbelow below 0 0 vdd_stim vdd_stim lbelow_y sky130_fd_sc_hd__inv_1

* The core is noiseless, so a tank left at rest stays at rest when osc_en rises. A 0.1 fC
* differential kick, as in the oscillator bench, starts it once the logic has enabled it.
ikick xdut.tp xdut.tn pwl(0 0 {t_kick} 0 {t_kick + 10p} 1u {t_kick + 100p} 1u {t_kick + 110p} 0)

* asleep: vctrl and C1 where the search left them with the DAC parked. The DAC's own filter
* starts there too: without it the operating point left that filter far below the parked voltage,
* and through the closed park switch it pulled vctrl from 0.796 to 0.225 V in 20 ns at tt.
.ic v(xdut.vctrl)={vctrl_park} v(xdut.xlpf.zero)={vc1_park} v(xdut.xlpf.bottom)=0 v(xdut.dac_out)={vctrl_park}
