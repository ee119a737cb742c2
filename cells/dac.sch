v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -570 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -510 0 0 {name=p3 lab=code5}
C {devices/ipin.sym} -900 -480 0 0 {name=p4 lab=code4}
C {devices/ipin.sym} -900 -450 0 0 {name=p5 lab=code3}
C {devices/ipin.sym} -900 -420 0 0 {name=p6 lab=code2}
C {devices/ipin.sym} -900 -390 0 0 {name=p7 lab=code1}
C {devices/ipin.sym} -900 -360 0 0 {name=p8 lab=code0}
C {devices/ipin.sym} -900 -330 0 0 {name=p9 lab=park}
C {devices/iopin.sym} -900 -300 0 0 {name=p10 lab=vctrl}
C {devices/opin.sym} -900 -270 0 0 {name=p11 lab=out}
T {Leg switches} -700 -800 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -600 0 0 {name=M0a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 1030 -600 0 0 {name=l2 lab=code0}
C {devices/lab_pin.sym} 1070 -570 0 1 {name=l3 lab=code0_b}
C {devices/lab_pin.sym} 1070 -600 0 1 {name=l4 lab=vdd}
T {same as M5a} 1110 -650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -450 0 0 {name=M0b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -480 0 1 {name=l5 lab=code0_b}
C {devices/lab_pin.sym} 1030 -450 0 0 {name=l6 lab=code0}
C {devices/lab_pin.sym} 1070 -420 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 1070 -450 0 1 {name=l8 lab=vss}
T {same as M5b} 1110 -500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1050 -280 0 0 {name=M0c L=0.15 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -310 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 1030 -280 0 0 {name=l10 lab=code0_b}
C {devices/lab_pin.sym} 1070 -250 0 1 {name=l11 lab=leg0}
C {devices/lab_pin.sym} 1070 -280 0 1 {name=l12 lab=vdd}
T {same as M5c} 1110 -330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1050 -130 0 0 {name=M0d L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1070 -160 0 1 {name=l13 lab=leg0}
C {devices/lab_pin.sym} 1030 -130 0 0 {name=l14 lab=code0_b}
C {devices/lab_pin.sym} 1070 -100 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1070 -130 0 1 {name=l16 lab=vss}
T {same as M5d} 1110 -180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -600 0 0 {name=M1a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -630 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 700 -600 0 0 {name=l18 lab=code1}
C {devices/lab_pin.sym} 740 -570 0 1 {name=l19 lab=code1_b}
C {devices/lab_pin.sym} 740 -600 0 1 {name=l20 lab=vdd}
T {same as M5a} 780 -650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -450 0 0 {name=M1b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -480 0 1 {name=l21 lab=code1_b}
C {devices/lab_pin.sym} 700 -450 0 0 {name=l22 lab=code1}
C {devices/lab_pin.sym} 740 -420 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 740 -450 0 1 {name=l24 lab=vss}
T {same as M5b} 780 -500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -280 0 0 {name=M1c L=0.15 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -310 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 700 -280 0 0 {name=l26 lab=code1_b}
C {devices/lab_pin.sym} 740 -250 0 1 {name=l27 lab=leg1}
C {devices/lab_pin.sym} 740 -280 0 1 {name=l28 lab=vdd}
T {same as M5c} 780 -330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -130 0 0 {name=M1d L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -160 0 1 {name=l29 lab=leg1}
C {devices/lab_pin.sym} 700 -130 0 0 {name=l30 lab=code1_b}
C {devices/lab_pin.sym} 740 -100 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 740 -130 0 1 {name=l32 lab=vss}
T {same as M5d} 780 -180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 390 -600 0 0 {name=M2a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 -630 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 370 -600 0 0 {name=l34 lab=code2}
C {devices/lab_pin.sym} 410 -570 0 1 {name=l35 lab=code2_b}
C {devices/lab_pin.sym} 410 -600 0 1 {name=l36 lab=vdd}
T {same as M5a} 450 -650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 390 -450 0 0 {name=M2b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 -480 0 1 {name=l37 lab=code2_b}
C {devices/lab_pin.sym} 370 -450 0 0 {name=l38 lab=code2}
C {devices/lab_pin.sym} 410 -420 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 410 -450 0 1 {name=l40 lab=vss}
T {same as M5b} 450 -500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 390 -280 0 0 {name=M2c L=0.15 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 -310 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 370 -280 0 0 {name=l42 lab=code2_b}
C {devices/lab_pin.sym} 410 -250 0 1 {name=l43 lab=leg2}
C {devices/lab_pin.sym} 410 -280 0 1 {name=l44 lab=vdd}
T {same as M5c} 450 -330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 390 -130 0 0 {name=M2d L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 410 -160 0 1 {name=l45 lab=leg2}
C {devices/lab_pin.sym} 370 -130 0 0 {name=l46 lab=code2_b}
C {devices/lab_pin.sym} 410 -100 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 410 -130 0 1 {name=l48 lab=vss}
T {same as M5d} 450 -180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -600 0 0 {name=M3a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -630 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 40 -600 0 0 {name=l50 lab=code3}
C {devices/lab_pin.sym} 80 -570 0 1 {name=l51 lab=code3_b}
C {devices/lab_pin.sym} 80 -600 0 1 {name=l52 lab=vdd}
T {same as M5a} 120 -650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -450 0 0 {name=M3b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -480 0 1 {name=l53 lab=code3_b}
C {devices/lab_pin.sym} 40 -450 0 0 {name=l54 lab=code3}
C {devices/lab_pin.sym} 80 -420 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 80 -450 0 1 {name=l56 lab=vss}
T {same as M5b} 120 -500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 -280 0 0 {name=M3c L=0.15 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -310 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 40 -280 0 0 {name=l58 lab=code3_b}
C {devices/lab_pin.sym} 80 -250 0 1 {name=l59 lab=leg3}
C {devices/lab_pin.sym} 80 -280 0 1 {name=l60 lab=vdd}
T {same as M5c} 120 -330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 -130 0 0 {name=M3d L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 -160 0 1 {name=l61 lab=leg3}
C {devices/lab_pin.sym} 40 -130 0 0 {name=l62 lab=code3_b}
C {devices/lab_pin.sym} 80 -100 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 80 -130 0 1 {name=l64 lab=vss}
T {same as M5d} 120 -180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -270 -600 0 0 {name=M4a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 -630 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -290 -600 0 0 {name=l66 lab=code4}
C {devices/lab_pin.sym} -250 -570 0 1 {name=l67 lab=code4_b}
C {devices/lab_pin.sym} -250 -600 0 1 {name=l68 lab=vdd}
T {same as M5a} -210 -650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -270 -450 0 0 {name=M4b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 -480 0 1 {name=l69 lab=code4_b}
C {devices/lab_pin.sym} -290 -450 0 0 {name=l70 lab=code4}
C {devices/lab_pin.sym} -250 -420 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} -250 -450 0 1 {name=l72 lab=vss}
T {same as M5b} -210 -500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -270 -280 0 0 {name=M4c L=0.15 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 -310 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -290 -280 0 0 {name=l74 lab=code4_b}
C {devices/lab_pin.sym} -250 -250 0 1 {name=l75 lab=leg4}
C {devices/lab_pin.sym} -250 -280 0 1 {name=l76 lab=vdd}
T {same as M5c} -210 -330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -270 -130 0 0 {name=M4d L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -250 -160 0 1 {name=l77 lab=leg4}
C {devices/lab_pin.sym} -290 -130 0 0 {name=l78 lab=code4_b}
C {devices/lab_pin.sym} -250 -100 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} -250 -130 0 1 {name=l80 lab=vss}
T {same as M5d} -210 -180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -600 0 0 {name=M5a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -630 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -620 -600 0 0 {name=l82 lab=code5}
C {devices/lab_pin.sym} -580 -570 0 1 {name=l83 lab=code5_b}
C {devices/lab_pin.sym} -580 -600 0 1 {name=l84 lab=vdd}
T {W 0.84u: static code input} -540 -650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -450 0 0 {name=M5b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -480 0 1 {name=l85 lab=code5_b}
C {devices/lab_pin.sym} -620 -450 0 0 {name=l86 lab=code5}
C {devices/lab_pin.sym} -580 -420 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} -580 -450 0 1 {name=l88 lab=vss}
T {W 0.42u: minimum} -540 -500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -280 0 0 {name=M5c L=0.15 W=6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -310 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -620 -280 0 0 {name=l90 lab=code5_b}
C {devices/lab_pin.sym} -580 -250 0 1 {name=l91 lab=leg5}
C {devices/lab_pin.sym} -580 -280 0 1 {name=l92 lab=vdd}
T {4 x 6u: 150 ohm, matches M5d} -540 -330 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -130 0 0 {name=M5d L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -160 0 1 {name=l93 lab=leg5}
C {devices/lab_pin.sym} -620 -130 0 0 {name=l94 lab=code5_b}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l96 lab=vss}
T {2 x 3u: 140 ohm, 0.7% of 2R} -540 -180 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -130 0 0 {name=M6d L=0.15 W=3 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -160 0 1 {name=l97 lab=leg_end}
C {devices/lab_pin.sym} 1380 -130 0 0 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1420 -100 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1420 -130 0 1 {name=l100 lab=vss}
T {2 x 3u: on-resistance of a leg in the termination} 1460 -180 0 0 0 0.2 0.2 {}
T {R-2R ladder, unit R 10 kohm} -700 0 0 0 0 0.3 0.3 {}
T {Every 2R is two leg units in series.} -700 30 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1050 150 0 0 {name=R1 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 120 0 1 {name=l101 lab=leg0}
C {devices/lab_pin.sym} 1050 180 0 1 {name=l102 lab=mid0}
C {devices/lab_pin.sym} 1030 150 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1050 300 0 0 {name=R2 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1050 270 0 1 {name=l104 lab=mid0}
C {devices/lab_pin.sym} 1050 330 0 1 {name=l105 lab=node0}
C {devices/lab_pin.sym} 1030 300 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1215 450 0 0 {name=R3 W=1.41 L=42.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1215 420 0 1 {name=l107 lab=node0}
C {devices/lab_pin.sym} 1215 480 0 1 {name=l108 lab=node1}
C {devices/lab_pin.sym} 1195 450 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 150 0 0 {name=R4 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 120 0 1 {name=l110 lab=leg1}
C {devices/lab_pin.sym} 720 180 0 1 {name=l111 lab=mid1}
C {devices/lab_pin.sym} 700 150 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 300 0 0 {name=R5 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 270 0 1 {name=l113 lab=mid1}
C {devices/lab_pin.sym} 720 330 0 1 {name=l114 lab=node1}
C {devices/lab_pin.sym} 700 300 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 885 450 0 0 {name=R6 W=1.41 L=42.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 885 420 0 1 {name=l116 lab=node1}
C {devices/lab_pin.sym} 885 480 0 1 {name=l117 lab=node2}
C {devices/lab_pin.sym} 865 450 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 390 150 0 0 {name=R7 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 390 120 0 1 {name=l119 lab=leg2}
C {devices/lab_pin.sym} 390 180 0 1 {name=l120 lab=mid2}
C {devices/lab_pin.sym} 370 150 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 390 300 0 0 {name=R8 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 390 270 0 1 {name=l122 lab=mid2}
C {devices/lab_pin.sym} 390 330 0 1 {name=l123 lab=node2}
C {devices/lab_pin.sym} 370 300 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 555 450 0 0 {name=R9 W=1.41 L=42.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 555 420 0 1 {name=l125 lab=node2}
C {devices/lab_pin.sym} 555 480 0 1 {name=l126 lab=node3}
C {devices/lab_pin.sym} 535 450 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 150 0 0 {name=R10 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 120 0 1 {name=l128 lab=leg3}
C {devices/lab_pin.sym} 60 180 0 1 {name=l129 lab=mid3}
C {devices/lab_pin.sym} 40 150 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 60 300 0 0 {name=R11 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 270 0 1 {name=l131 lab=mid3}
C {devices/lab_pin.sym} 60 330 0 1 {name=l132 lab=node3}
C {devices/lab_pin.sym} 40 300 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 225 450 0 0 {name=R12 W=1.41 L=42.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 225 420 0 1 {name=l134 lab=node3}
C {devices/lab_pin.sym} 225 480 0 1 {name=l135 lab=node4}
C {devices/lab_pin.sym} 205 450 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -270 150 0 0 {name=R13 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -270 120 0 1 {name=l137 lab=leg4}
C {devices/lab_pin.sym} -270 180 0 1 {name=l138 lab=mid4}
C {devices/lab_pin.sym} -290 150 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -270 300 0 0 {name=R14 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -270 270 0 1 {name=l140 lab=mid4}
C {devices/lab_pin.sym} -270 330 0 1 {name=l141 lab=node4}
C {devices/lab_pin.sym} -290 300 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -105 450 0 0 {name=R15 W=1.41 L=42.47 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -105 420 0 1 {name=l143 lab=node4}
C {devices/lab_pin.sym} -105 480 0 1 {name=l144 lab=ladder}
C {devices/lab_pin.sym} -125 450 0 0 {name=l145 lab=vss}
T {L 42.47u: R plus half a switch, so every leg is exactly 2R} -65 430 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 150 0 0 {name=R16 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 120 0 1 {name=l146 lab=leg5}
C {devices/lab_pin.sym} -600 180 0 1 {name=l147 lab=mid5}
C {devices/lab_pin.sym} -620 150 0 0 {name=l148 lab=vss}
T {W 1.41u L 42.15u: 10 kohm, 1.41u for matching} -560 130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -600 300 0 0 {name=R17 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -600 270 0 1 {name=l149 lab=mid5}
C {devices/lab_pin.sym} -600 330 0 1 {name=l150 lab=ladder}
C {devices/lab_pin.sym} -620 300 0 0 {name=l151 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 150 0 0 {name=R18 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 120 0 1 {name=l152 lab=leg_end}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l153 lab=mid_end}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l154 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 300 0 0 {name=R19 W=1.41 L=42.15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l155 lab=mid_end}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l156 lab=node0}
C {devices/lab_pin.sym} 1380 300 0 0 {name=l157 lab=vss}
T {termination 2R} 1440 280 0 0 0 0.2 0.2 {}
T {Park switch} -700 600 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 800 0 0 {name=M7a L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 770 0 1 {name=l158 lab=vdd}
C {devices/lab_pin.sym} -620 800 0 0 {name=l159 lab=park}
C {devices/lab_pin.sym} -580 830 0 1 {name=l160 lab=park_b}
C {devices/lab_pin.sym} -580 800 0 1 {name=l161 lab=vdd}
T {W 0.84u: static control} -540 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 950 0 0 {name=M7b L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 920 0 1 {name=l162 lab=park_b}
C {devices/lab_pin.sym} -620 950 0 0 {name=l163 lab=park}
C {devices/lab_pin.sym} -580 980 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} -580 950 0 1 {name=l165 lab=vss}
T {W 0.42u: minimum} -540 900 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 800 0 0 {name=M8 L=0.3 W=5 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 770 0 1 {name=l166 lab=out}
C {devices/lab_pin.sym} -270 800 0 0 {name=l167 lab=park_b}
C {devices/lab_pin.sym} -230 830 0 1 {name=l168 lab=vctrl}
C {devices/lab_pin.sym} -230 800 0 1 {name=l169 lab=vdd}
T {3 x 5u: switch under 3 kohm at 1 V, L 0.3u cuts leakage at 125 C} -190 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 950 0 0 {name=M9 L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 920 0 1 {name=l170 lab=vctrl}
C {devices/lab_pin.sym} -270 950 0 0 {name=l171 lab=park}
C {devices/lab_pin.sym} -230 980 0 1 {name=l172 lab=out}
C {devices/lab_pin.sym} -230 950 0 1 {name=l173 lab=vss}
T {W 5u: carries the low end of the window} -190 900 0 0 0 0.2 0.2 {}
T {Wire estimates} 300 600 0 0 0 0.3 0.3 {}
C {devices/capa.sym} 400 800 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 770 0 1 {name=l174 lab=out}
C {devices/lab_pin.sym} 400 830 0 1 {name=l175 lab=vss}
T {out: filter to park switch and comparator} 440 780 0 0 0 0.2 0.2 {}
T {Dither filter} 900 600 0 0 0 0.3 0.3 {}
T {The ladder's 10 kohm, Rf and Cf average the two-code dither before the comparator and the park switch.} 900 630 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 800 0 0 {name=Rf W=1.41 L=390 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l176 lab=ladder}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l177 lab=out}
C {devices/lab_pin.sym} 980 800 0 0 {name=l178 lab=vss}
T {L 390u: 90 kohm at 230 ohm/um; with the ladder's 10 kohm, 1 us on Cf at tt} 1040 780 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 800 0 0 {name=Cf model=cap_mim_m3_1 W=30.5 L=30.5 MF=5 spiceprefix=X}
C {devices/lab_pin.sym} 1300 770 0 1 {name=l179 lab=out}
C {devices/lab_pin.sym} 1300 830 0 1 {name=l180 lab=vss}
T {10 pF: five plates of the loop filter's C1 unit; ripple 0.7 to 1.3 mV pp at half duty, a 32-LSB step settles to 1/16 LSB in 4.5 to 7.8 us} 1340 780 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 950 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 920 0 1 {name=l181 lab=ladder}
C {devices/lab_pin.sym} 400 980 0 1 {name=l182 lab=vss}
T {ladder: output node to the filter resistor} 440 930 0 0 0 0.2 0.2 {}
