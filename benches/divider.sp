odilc divider bench: cmldiv and both cml2cmos from the tank, tspc16 and its dummy, serializer loads

* drive and timing
.param fin=4.8e9 vcm=0.5 vpk=0.3 rtank=180 trelease=3.5n tstop=24.5n

* supplies, one a block for its current
Vbias vdd_bias 0 {vdd}
Vdiv vdd_div 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vcnt vdd_cnt 0 {vdd}
Vload vdd_load 0 {vdd}

* tank: the oscillator's common mode and least swing behind its parallel resistance
Vtp tank_p 0 sin({vcm} {vpk} {fin} 0 0 0)
Vtn tank_n 0 sin({vcm} {vpk} {fin} 0 0 180)
Rtp tank_p in_p {rtank}
Rtn tank_n in_n {rtank}

xdiv vdd_div 0 in_p in_n ip in iq iqb ib_div vdd_div cmldiv
xbufi vdd_buf 0 ip in ck_i ck_ib ib_bufi vdd_buf cml2cmos
xbufq vdd_buf 0 iq iqb ck_q ck_qb ib_bufq vdd_buf cml2cmos

* counter released on a clean edge, dummy held in reset
Vrst rst_n 0 pwl(0 0 {trelease} 0 {trelease+50p} {vdd})
xcnt vdd_cnt 0 ck_i rst_n fb tspc16
xdummy vdd_cnt 0 ck_q 0 fb_dummy tspc16

* serializer load on every phase: clkinv_4 input and 50 fF of wire
xli ck_i 0 0 vdd_load vdd_load yi sky130_fd_sc_hd__clkinv_4
xlib ck_ib 0 0 vdd_load vdd_load yib sky130_fd_sc_hd__clkinv_4
xlq ck_q 0 0 vdd_load vdd_load yq sky130_fd_sc_hd__clkinv_4
xlqb ck_qb 0 0 vdd_load vdd_load yqb sky130_fd_sc_hd__clkinv_4
Cwi ck_i 0 50f
Cwib ck_ib 0 50f
Cwq ck_q 0 50f
Cwqb ck_qb 0 50f
Cfb fb 0 5f

* bias from vrbias, with the pump and oscillator branches on diode loads
xbias vdd_bias 0 vdd_bias ib_cp ib_vco bias_div bias_bufi bias_bufq vrbias
Vmdiv bias_div ib_div 0
Vmbufi bias_bufi ib_bufi 0
Vmbufq bias_bufq ib_bufq 0
xlcp1 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
xlcp2 ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 W=4 L=2
xlvco ib_vco ib_vco vdd_bias vdd_bias sky130_fd_pr__pfet_01v8 W=20 L=1
cw_ibdiv ib_div 0 30f
cw_ibbufi ib_bufi 0 30f
cw_ibbufq ib_bufq 0 30f

* a noiseless run needs a push off the divider's balanced state
.ic v(ip)=1.52 v(in)=1.48

.option method=trap klu
.tran 2p {tstop} 0 4p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata divider.txt v(in_p) v(in_n) v(ip) v(in) v(iq) v(iqb) v(ck_i) v(ck_ib) v(ck_q) v(ck_qb) v(fb) v(rst_n) i(vdiv) i(vbuf) i(vcnt) i(vmdiv) i(vmbufi) i(vmbufq)
quit
.endc
.end
