* odilc asleep: the whole transistor core held in SLEEP, for its standby power
* The driver includes the corner header, the leaf cells, the coil, netlist/odilc_top.spice
* and a stimulus file with the .params, the reference and the DAC code's dither.

* supplies, one for each block's supply pin
vosc vdd_osc 0 {vdd}
vdiv vdd_div 0 {vdd}
vbuf vdd_buf 0 {vdd}
vdig vdd_dig 0 {vdd}
vcp vdd_cp 0 {vdd}
vbias vdd_bias 0 {vdd}
vdac vdd_dac 0 {vdd}
vstim vdd_stim 0 {vdd}

* reference through a kit inverter; the stimulus file drives ref_src
xrefdrv ref_src 0 0 vdd_stim vdd_stim ref_in sky130_fd_sc_hd__inv_2
cref_in ref_in 0 20f

* The logic's outputs in SLEEP stand in for the logic: bias and comparator on, oscillator,
* pump and hold off, divider reset requested, DAC parked on vctrl. The band and pump codes
* are those the logic keeps from the last lock.
vband15 band15 0 {vdd*(band_code>15)}
vband14 band14 0 {vdd*(band_code>14)}
vband13 band13 0 {vdd*(band_code>13)}
vband12 band12 0 {vdd*(band_code>12)}
vband11 band11 0 {vdd*(band_code>11)}
vband10 band10 0 {vdd*(band_code>10)}
vband9 band9 0 {vdd*(band_code>9)}
vband8 band8 0 {vdd*(band_code>8)}
vband7 band7 0 {vdd*(band_code>7)}
vband6 band6 0 {vdd*(band_code>6)}
vband5 band5 0 {vdd*(band_code>5)}
vband4 band4 0 {vdd*(band_code>4)}
vband3 band3 0 {vdd*(band_code>3)}
vband2 band2 0 {vdd*(band_code>2)}
vband1 band1 0 {vdd*(band_code>1)}
vband0 band0 0 {vdd*(band_code>0)}
vpump3 pump3 0 {vdd*(floor(pump_code/8)>0)}
vpump2 pump2 0 {vdd*(floor(pump_code/4)-2*floor(pump_code/8)>0)}
vpump1 pump1 0 {vdd*(floor(pump_code/2)-2*floor(pump_code/4)>0)}
vpump0 pump0 0 {vdd*(pump_code-2*floor(pump_code/2)>0)}
vbias_en bias_en 0 {vdd}
vcmp_en cmp_en 0 {vdd}
vosc_en osc_en 0 0
vpump_en pump_en 0 0
vhold hold 0 0
vpark park 0 {vdd}
vdiv_rst div_rst_req 0 {vdd}

* the DAC's code bits switch, so they come through kit buffers as the logic's do
xbd5 dac5_l 0 0 vdd_stim vdd_stim dac5 sky130_fd_sc_hd__buf_2
xbd4 dac4_l 0 0 vdd_stim vdd_stim dac4 sky130_fd_sc_hd__buf_2
xbd3 dac3_l 0 0 vdd_stim vdd_stim dac3 sky130_fd_sc_hd__buf_2
xbd2 dac2_l 0 0 vdd_stim vdd_stim dac2 sky130_fd_sc_hd__buf_2
xbd1 dac1_l 0 0 vdd_stim vdd_stim dac1 sky130_fd_sc_hd__buf_2
xbd0 dac0_l 0 0 vdd_stim vdd_stim dac0 sky130_fd_sc_hd__buf_2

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

* logic clock and counter inputs of the control logic
xlclk clk_log 0 0 vdd_stim vdd_stim lclk_y sky130_fd_sc_hd__inv_1
xldiv8 div8 0 0 vdd_stim vdd_stim ldiv8_y sky130_fd_sc_hd__inv_1
xlabove above 0 0 vdd_stim vdd_stim labove_y sky130_fd_sc_hd__inv_1
xlbelow below 0 0 vdd_stim vdd_stim lbelow_y sky130_fd_sc_hd__inv_1

* Parked: vctrl, C1 and the DAC's own filter all start at the dither's mean, so that none of
* them pulls the others while the power is read. The tank is left at rest with osc_en low.
.ic v(xdut.vctrl)={vctrl_park} v(xdut.xlpf.zero)={vctrl_park} v(xdut.xlpf.bottom)=0
+ v(xdut.dac_out)={vctrl_park}
