* odilc precharge search: dac, wincmp and lpf around the control logic
* The driver includes the corner header, the leaf cells, the logic section and a stimulus
* file that defines the logic's pins and the preset .params.
* The pump and the oscillator are not in this deck. The loop is locked during the search, so
* vctrl stands still: the filter's capacitors hold it at the corner's lock voltage.
* The logic runs on its own 75 MHz clock inside the digital simulation, and div8 is held low
* (the search counts no edges), so the analog steps are set by the DAC's codes alone.

* supplies, one for each block's supply pin
vcp vdd_cp 0 {vdd}
vdac vdd_dac 0 {vdd}
vstim vdd_stim 0 {vdd}

* logic clock and count clock inputs, unused here
vclk_log clk_log 0 0
xdiv8drv vdd_stim 0 0 vdd_stim vdd_stim div8 sky130_fd_sc_hd__inv_2

* The comparator's input pair kicks vctrl by a few mV as the DAC's filtered output swings
* through the coarse steps, which the locked loop would pull back. In place of the loop, vctrl
* is tied to the lock voltage through R1's impedance level while the pump is enabled, as in
* the precharge bench, and is let go when the logic turns the pump off.
vlock lock 0 {vctrl_lock}
sloop lock vctrl pump_en 0 locked_loop
.model locked_loop sw vt={vdd / 2} vh=0.1 ron=12k roff=1e12

* filter, varactor gates and wiring as the loop bench measured them
xlpf vdd_cp 0 vctrl hold lpf
cvar vctrl 0 {c_load}
cw_vctrl vctrl 0 30f

* control voltage DAC and window comparator
xdac vdd_dac 0 dac5 dac4 dac3 dac2 dac1 dac0 park vctrl dac_out dac
xcmp vdd_dac 0 vctrl dac_out cmp_en above below wincmp
cw_dac dac_out 0 10f

* logic inputs
xlabove above 0 0 vdd_stim vdd_stim labove_y sky130_fd_sc_hd__inv_1
xlbelow below 0 0 vdd_stim vdd_stim lbelow_y sky130_fd_sc_hd__inv_1

* locked: vctrl and C1 at the lock voltage
.ic v(vctrl)={vctrl_lock} v(xlpf.zero)={vctrl_lock} v(xlpf.bottom)=0
