* odilc analog core: leaf cells and estimated wiring
* Each block has its own supply pin so that benches can read its current.
* The control logic is outside this subcircuit; its outputs arrive as the ports below.

.subckt odilc vdd_osc vdd_div vdd_buf vdd_dig vdd_cp vdd_bias vdd_dac vss
+ ref_in clk_log div8 i ib q qb
+ band15 band14 band13 band12 band11 band10 band9 band8
+ band7 band6 band5 band4 band3 band2 band1 band0
+ pump3 pump2 pump1 pump0 dac5 dac4 dac3 dac2 dac1 dac0
+ bias_en osc_en pump_en hold park cmp_en div_rst_req above below

* bias
xbias vdd_bias vss bias_en ib_cp ib_vco ib_div ib_bufi ib_bufq vrbias

* tank: core, coil and band
xvco vdd_osc vss tp tn ct vctrl osc_en ib_vco vco
xcoil tp tn ct coil
xbank tp tn band15 band14 band13 band12 band11 band10 band9 band8
+ band7 band6 band5 band4 band3 band2 band1 band0 vdd_osc vss bank

* quadrature divider and output buffers
xdiv vdd_div vss tp tn ci cib cq cqb ib_div osc_en cmldiv
xbufi vdd_buf vss ci cib i ib ib_bufi osc_en cml2cmos
xbufq vdd_buf vss cq cqb q qb ib_bufq osc_en cml2cmos

* feedback and count dividers; the dummy matches the load of I on Q
xfb vdd_dig vss i div_rst_n fb_div tspc16
xdummy vdd_dig vss q vss dummy_out tspc16
xcount vdd_dig vss fb_div div_rst_n div8 tspc8

* reference path, detector, pump and filter
xref vdd_dig vss ref_in ref_core clk_log div_rst_req div_rst_n pfd_en refbuf

* The detector's flip-flops fire later on a slower clock edge, about 0.2 ps per ps of
* edge time, and tspc16's edge is 40 ps slower than refbuf's. Both inputs are therefore
* rebuilt by the same two clock inverters beside the detector, so that their edges match.
xfbinv1 fb_div vss vss vdd_dig vdd_dig fb_mid sky130_fd_sc_hd__clkinv_2
xfbinv2 fb_mid vss vss vdd_dig vdd_dig fb sky130_fd_sc_hd__clkinv_4
xrefinv1 ref_core vss vss vdd_dig vdd_dig ref_mid sky130_fd_sc_hd__clkinv_2
xrefinv2 ref_mid vss vss vdd_dig vdd_dig ref sky130_fd_sc_hd__clkinv_4
xpfd vdd_dig vss ref fb up upb dn dnb pfd_en pfd
* The varactor's capacitance rises with vctrl, so the oscillator slows as vctrl rises.
* The detector's UP (reference ahead) therefore drives the pump's sink, and DN its source.
xcp vdd_cp vss dn dnb up upb pump3 pump2 pump1 pump0 pump_en ib_cp vctrl cp
xlpf vdd_cp vss vctrl hold lpf

* control voltage DAC and window comparator
xdac vdd_dac vss dac5 dac4 dac3 dac2 dac1 dac0 park vctrl dac_out dac
xcmp vdd_dac vss vctrl dac_out cmp_en above below wincmp

* wiring estimates: tank bus 150 um, divider input 60 um, clock and pump nets 100 to 300 um at about 0.1 fF/um,
* detector inputs 30 um from their inverters
cw_tp tp vss 15f
cw_tn tn vss 15f
cw_ct ct vss 10f
cw_ci ci vss 6f
cw_cib cib vss 6f
cw_cq cq vss 6f
cw_cqb cqb vss 6f
cw_fb_div fb_div vss 20f
cw_ref_core ref_core vss 20f
cw_fb fb vss 3f
cw_ref ref vss 3f
cw_up up vss 8f
cw_upb upb vss 8f
cw_dn dn vss 8f
cw_dnb dnb vss 8f
cw_vctrl vctrl vss 30f
cw_dac dac_out vss 10f
cw_ibcp ib_cp vss 30f
cw_ibvco ib_vco vss 30f
cw_ibdiv ib_div vss 30f
cw_ibbufi ib_bufi vss 30f
cw_ibbufq ib_bufq vss 30f
.ends odilc
