v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -570 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -510 0 0 {name=p3 lab=ref_in}
C {devices/opin.sym} -900 -480 0 0 {name=p4 lab=ref}
C {devices/opin.sym} -900 -450 0 0 {name=p5 lab=clk_log}
C {devices/ipin.sym} -900 -420 0 0 {name=p6 lab=div_rst_req}
C {devices/opin.sym} -900 -390 0 0 {name=p7 lab=div_rst_n}
C {devices/opin.sym} -900 -360 0 0 {name=p8 lab=pfd_en}
T {Reference path} -700 -700 0 0 0 0.3 0.3 {}
C {sky130_stdcells/clkinv_2.sym} -600 -400 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -640 -400 0 0 {name=l1 lab=ref_in}
C {devices/lab_pin.sym} -560 -400 0 1 {name=l2 lab=ref_b}
T {input stage: light load on the pad driver} -660 -360 0 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} -300 -400 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -340 -400 0 0 {name=l3 lab=ref_b}
C {devices/lab_pin.sym} -260 -400 0 1 {name=l4 lab=ref}
T {drives the PFD alone} -360 -360 0 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} -300 -250 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -340 -250 0 0 {name=l5 lab=ref_b}
C {devices/lab_pin.sym} -260 -250 0 1 {name=l6 lab=clock}
T {separate copy keeps flop kickback off ref} -360 -210 0 0 0 0.2 0.2 {}
T {Logic clock, ref / 2} 0 -700 0 0 0 0.3 0.3 {}
C {sky130_stdcells/dfxbp_1.sym} 200 -400 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 -410 0 0 {name=l7 lab=clock}
C {devices/lab_pin.sym} 110 -390 0 0 {name=l8 lab=half_b}
C {devices/lab_pin.sym} 290 -410 0 1 {name=l9 lab=half}
C {devices/lab_pin.sym} 290 -390 0 1 {name=l10 lab=half_b}
T {toggle flop} 140 -360 0 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} 500 -410 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 460 -410 0 0 {name=l11 lab=half}
C {devices/lab_pin.sym} 540 -410 0 1 {name=l12 lab=clk_log}
T {drives the logic clock tree} 440 -370 0 0 0 0.2 0.2 {}
T {Divider release and PFD enable} -700 0 0 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} -600 200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -640 200 0 0 {name=l13 lab=div_rst_req}
C {devices/lab_pin.sym} -560 200 0 1 {name=l14 lab=request_b}
T {inv_1: drives two reset pins} -660 240 0 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtp_1.sym} -300 200 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -390 180 0 0 {name=l15 lab=clock}
C {devices/lab_pin.sym} -390 200 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} -390 220 0 0 {name=l17 lab=request_b}
C {devices/lab_pin.sym} -210 180 0 1 {name=l18 lab=release}
T {reset at once, released on a rising ref edge} -360 240 0 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 0 200 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 200 0 0 {name=l19 lab=release}
C {devices/lab_pin.sym} 40 200 0 1 {name=l20 lab=div_rst_n}
T {fans out to both TSPC dividers} -60 240 0 0 0 0.2 0.2 {}
C {sky130_stdcells/dfrtn_1.sym} -300 450 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -390 430 0 0 {name=l21 lab=clock}
C {devices/lab_pin.sym} -390 450 0 0 {name=l22 lab=release}
C {devices/lab_pin.sym} -390 470 0 0 {name=l23 lab=request_b}
C {devices/lab_pin.sym} -210 430 0 1 {name=l24 lab=enable}
T {Falling-edge flop: the PFD wakes on the falling edge after the release,} -360 520 0 0 0 0.2 0.2 {}
T {so the divider's first feedback edge meets the next rising ref edge.} -360 545 0 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 0 430 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 430 0 0 {name=l25 lab=enable}
C {devices/lab_pin.sym} 40 430 0 1 {name=l26 lab=pfd_en}
T {buf_2: keeps the PFD load off the flop} -60 470 0 0 0 0.2 0.2 {}
T {Wire estimates} 500 0 0 0 0 0.3 0.3 {}
C {devices/capa.sym} 560 200 0 0 {name=Cw1 m=1 value=4f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 170 0 1 {name=l27 lab=ref}
C {devices/lab_pin.sym} 560 230 0 1 {name=l28 lab=vss}
T {ref: short run to the PFD} 600 180 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 330 0 0 {name=Cw2 m=1 value=15f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 300 0 1 {name=l29 lab=clk_log}
C {devices/lab_pin.sym} 560 360 0 1 {name=l30 lab=vss}
T {clk_log: run to the logic block} 600 310 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 460 0 0 {name=Cw3 m=1 value=15f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 430 0 1 {name=l31 lab=div_rst_n}
C {devices/lab_pin.sym} 560 490 0 1 {name=l32 lab=vss}
T {div_rst_n: run along both dividers} 600 440 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 590 0 0 {name=Cw4 m=1 value=4f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 560 0 1 {name=l33 lab=pfd_en}
C {devices/lab_pin.sym} 560 620 0 1 {name=l34 lab=vss}
T {pfd_en: short run to the PFD} 600 570 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 560 720 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 690 0 1 {name=l35 lab=clock}
C {devices/lab_pin.sym} 560 750 0 1 {name=l36 lab=vss}
T {local clock to three flops} 600 700 0 0 0 0.2 0.2 {}
