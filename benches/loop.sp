* odilc whole loop on transistors
* The driver includes the corner header, the leaf cells, the coil, netlist/odilc_top.spice
* and a stimulus file that defines the reference and reset sources and the preset .params.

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

* divider reset request from the logic, through a kit buffer
xrstdrv rst_src 0 0 vdd_stim vdd_stim div_rst_req sky130_fd_sc_hd__buf_2

* control words held by the logic during the run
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
vdac5 dac5 0 {vdd}
vdac4 dac4 0 0
vdac3 dac3 0 0
vdac2 dac2 0 0
vdac1 dac1 0 0
vdac0 dac0 0 0
vbias_en bias_en 0 {vdd}
vosc_en osc_en 0 {vdd}
vpump_en pump_en 0 {vdd*pump_on}
vhold hold 0 0
vpark park 0 0
vcmp_en cmp_en 0 {vdd}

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

* start: C1 at the preset, vctrl lifted by the charge that the varactor gates take as the
* tank's swing grows, and a small kick on the tank
.ic v(xdut.xlpf.zero)={vctrl_preset} v(xdut.vctrl)={vctrl_preset+vctrl_lift}
+ v(xdut.tp)={tank_cm+0.05} v(xdut.tn)={tank_cm-0.05}
