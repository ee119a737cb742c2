* odilc settling run: transistor refbuf, pfd, cp, lpf, vrbias, dac and wincmp around a
* behavioural oscillator and divider fitted at the corner. The loop bench includes the
* corner header, the leaf cells and a stimulus file with the reference, the reset request
* and the .params of the fit (f_lock, v_lock, k1 to k3, u_low, u_high, c_var, phi0, latency).

vdig vdd_dig 0 {vdd}
vcp vdd_cp 0 {vdd}
vbias vdd_bias 0 {vdd}
vdac vdd_dac 0 {vdd}
vstim vdd_stim 0 {vdd}

* reference and reset request through kit cells
xrefdrv ref_src 0 0 vdd_stim vdd_stim ref_in sky130_fd_sc_hd__inv_2
cref_in ref_in 0 20f
xrstdrv rst_src 0 0 vdd_stim vdd_stim div_rst_req sky130_fd_sc_hd__buf_2

* control words held by the logic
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
vpump_en pump_en 0 {vdd*pump_on}
vhold hold 0 0
vpark park 0 0
vcmp_en cmp_en 0 {vdd}

* transistor blocks, wired as in the top level
xbias vdd_bias 0 bias_en ib_cp ib_vco ib_div ib_bufi ib_bufq vrbias
xref vdd_dig 0 ref_in ref_core clk_log div_rst_req div_rst_n pfd_en refbuf
xfbinv1 fb_div 0 0 vdd_dig vdd_dig fb_mid sky130_fd_sc_hd__clkinv_2
xfbinv2 fb_mid 0 0 vdd_dig vdd_dig fb sky130_fd_sc_hd__clkinv_4
xrefinv1 ref_core 0 0 vdd_dig vdd_dig ref_mid sky130_fd_sc_hd__clkinv_2
xrefinv2 ref_mid 0 0 vdd_dig vdd_dig ref sky130_fd_sc_hd__clkinv_4
xpfd vdd_dig 0 ref fb up upb dn dnb pfd_en pfd
xcp vdd_cp 0 dn dnb up upb pump3 pump2 pump1 pump0 pump_en ib_cp vctrl cp
xlpf vdd_cp 0 vctrl hold lpf
xdac vdd_dac 0 dac5 dac4 dac3 dac2 dac1 dac0 park vctrl dac_out dac
xcmp vdd_dac 0 vctrl dac_out cmp_en above below wincmp
xcount vdd_dig 0 fb_div div_rst_n div8 tspc8

* bias lines of the oscillator, divider and buffers, loaded as diodes
xlvco ib_vco ib_vco vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 w=20 l=1
xldiv ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
xlbufi ib_bufi ib_bufi 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5
xlbufq ib_bufq ib_bufq 0 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5

* wiring estimates of the top level
cw_fb_div fb_div 0 20f
cw_ref_core ref_core 0 20f
cw_fb fb 0 3f
cw_ref ref 0 3f
cw_up up 0 8f
cw_upb upb 0 8f
cw_dn dn 0 8f
cw_dnb dnb 0 8f
cw_vctrl vctrl 0 30f
cw_dac dac_out 0 10f
cw_ibcp ib_cp 0 30f

* logic inputs
xlclk clk_log 0 0 vdd_stim vdd_stim lclk_y sky130_fd_sc_hd__inv_1
xldiv8 div8 0 0 vdd_stim vdd_stim ldiv8_y sky130_fd_sc_hd__inv_1
xlabove above 0 0 vdd_stim vdd_stim labove_y sky130_fd_sc_hd__inv_1
xlbelow below 0 0 vdd_stim vdd_stim lbelow_y sky130_fd_sc_hd__inv_1

* Behavioural oscillator: phase in tank cycles, less f_lock * time, integrated on a 1 nF
* capacitor. The tuning cubic, in MHz, is held at its end values outside the fitted range.
cvar vctrl 0 {c_var}
bu u 0 v = min(max(v(vctrl) - v_lock, u_low), u_high)
bdf df 0 v = 1e-6*(k1*v(u) + k2*v(u)*v(u) + k3*v(u)*v(u)*v(u))
bphase 0 phase i = 1e-3*v(df)
cphase phase 0 1n

* Behavioural divider: a square wave that rises each time the tank phase passes a multiple
* of 32 cycles, squared up by a kit buffer. Its edge is made slow (about 230 ps) on purpose:
* a steep ideal edge between two time points gave the buffer's output edge a timing error of
* several ps. The divider's latency is taken off the phase
* with the present frequency, which delays a change of frequency by the latency without a
* delay line. The edge falls wherever the phase puts it, not on a tank cycle.
bdiv div_end 0 v = vdd*0.5*(1 + tanh(10*sin(2*pi*(f_lock*(time - latency) + v(phase) - latency*1e6*v(df) + phi0)/32)))
xfbbuf div_end 0 0 vdd_dig vdd_dig fb_div sky130_fd_sc_hd__buf_2

.ic v(vctrl)={vctrl_preset} v(phase)=0
