v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=rst_n}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M20 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input stage} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M21 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=n1_1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=clk_buf}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=x1}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vdd}
T {input stage} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M22 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=n1_1}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=q1}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=r1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {input stage} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M23 L=0.15 W=0.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=r1}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=rst_n}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {reset: opens the n1 pull-down} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 190 0 1 {name=l17 lab=n1_1}
C {devices/lab_pin.sym} -20 220 0 0 {name=l18 lab=rst_n}
C {devices/lab_pin.sym} 20 250 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l20 lab=vdd}
T {reset: n1 high, so q stays high} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=M25 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 190 0 1 {name=l21 lab=n2_1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 lab=clk_buf}
C {devices/lab_pin.sym} 440 250 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 440 220 0 1 {name=l24 lab=vdd}
T {precharge} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=M26 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 190 0 1 {name=l25 lab=n2_1}
C {devices/lab_pin.sym} 820 220 0 0 {name=l26 lab=n1_1}
C {devices/lab_pin.sym} 860 250 0 1 {name=l27 lab=y1}
C {devices/lab_pin.sym} 860 220 0 1 {name=l28 lab=vss}
T {evaluate} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=M27 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l29 lab=y1}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 lab=clk_buf}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l32 lab=vss}
T {evaluate} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M28 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l33 lab=q1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l34 lab=n2_1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 20 440 0 1 {name=l36 lab=vdd}
T {output stage} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=M29 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 1 {name=l37 lab=q1}
C {devices/lab_pin.sym} 400 440 0 0 {name=l38 lab=clk_buf}
C {devices/lab_pin.sym} 440 470 0 1 {name=l39 lab=z1}
C {devices/lab_pin.sym} 440 440 0 1 {name=l40 lab=vss}
T {output stage} 480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=M30 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 1 {name=l41 lab=z1}
C {devices/lab_pin.sym} 820 440 0 0 {name=l42 lab=n2_1}
C {devices/lab_pin.sym} 860 470 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 860 440 0 1 {name=l44 lab=vss}
T {output stage} 900 480 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 440 0 0 {name=Cw1 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 410 0 1 {name=l45 lab=q1}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l46 lab=vss}
T {wire estimate: feedback and next clock} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M40 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l47 lab=x2}
C {devices/lab_pin.sym} -20 660 0 0 {name=l48 lab=q2}
C {devices/lab_pin.sym} 20 690 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 660 0 1 {name=l50 lab=vdd}
T {input stage} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 660 0 0 {name=M41 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l51 lab=n1_2}
C {devices/lab_pin.sym} 400 660 0 0 {name=l52 lab=q1}
C {devices/lab_pin.sym} 440 690 0 1 {name=l53 lab=x2}
C {devices/lab_pin.sym} 440 660 0 1 {name=l54 lab=vdd}
T {input stage} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=M42 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l55 lab=n1_2}
C {devices/lab_pin.sym} 820 660 0 0 {name=l56 lab=q2}
C {devices/lab_pin.sym} 860 690 0 1 {name=l57 lab=r2}
C {devices/lab_pin.sym} 860 660 0 1 {name=l58 lab=vss}
T {input stage} 900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=M43 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l59 lab=r2}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l60 lab=rst_n}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l62 lab=vss}
T {reset: opens the n1 pull-down} 1320 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l63 lab=n1_2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l64 lab=rst_n}
C {devices/lab_pin.sym} 20 910 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l66 lab=vdd}
T {reset: n1 high, so q stays high} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 880 0 0 {name=M45 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 1 {name=l67 lab=n2_2}
C {devices/lab_pin.sym} 400 880 0 0 {name=l68 lab=q1}
C {devices/lab_pin.sym} 440 910 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 440 880 0 1 {name=l70 lab=vdd}
T {precharge} 480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=M46 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 1 {name=l71 lab=n2_2}
C {devices/lab_pin.sym} 820 880 0 0 {name=l72 lab=n1_2}
C {devices/lab_pin.sym} 860 910 0 1 {name=l73 lab=y2}
C {devices/lab_pin.sym} 860 880 0 1 {name=l74 lab=vss}
T {evaluate} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=M47 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l75 lab=y2}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l76 lab=q1}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l78 lab=vss}
T {evaluate} 1320 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M48 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l79 lab=q2}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l80 lab=n2_2}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l82 lab=vdd}
T {output stage} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=M49 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l83 lab=q2}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l84 lab=q1}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l85 lab=z2}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l86 lab=vss}
T {output stage} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=M50 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l87 lab=z2}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l88 lab=n2_2}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l90 lab=vss}
T {output stage} 900 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1100 0 0 {name=Cw2 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l91 lab=q2}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l92 lab=vss}
T {wire estimate: feedback and next clock} 1320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M60 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l93 lab=x3}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l94 lab=q3}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l96 lab=vdd}
T {input stage} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1320 0 0 {name=M61 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1290 0 1 {name=l97 lab=n1_3}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l98 lab=q2}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l99 lab=x3}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l100 lab=vdd}
T {input stage} 480 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=M62 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l101 lab=n1_3}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l102 lab=q3}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l103 lab=r3}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l104 lab=vss}
T {input stage} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=M63 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l105 lab=r3}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l106 lab=rst_n}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l108 lab=vss}
T {reset: opens the n1 pull-down} 1320 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M64 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l109 lab=n1_3}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l110 lab=rst_n}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l112 lab=vdd}
T {reset: n1 high, so q stays high} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1540 0 0 {name=M65 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l113 lab=n2_3}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l114 lab=q2}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l116 lab=vdd}
T {precharge} 480 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1540 0 0 {name=M66 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l117 lab=n2_3}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l118 lab=n1_3}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l119 lab=y3}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l120 lab=vss}
T {evaluate} 900 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1540 0 0 {name=M67 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l121 lab=y3}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l122 lab=q2}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l124 lab=vss}
T {evaluate} 1320 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M68 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l125 lab=q3}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l126 lab=n2_3}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l128 lab=vdd}
T {output stage} 60 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=M69 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1730 0 1 {name=l129 lab=q3}
C {devices/lab_pin.sym} 400 1760 0 0 {name=l130 lab=q2}
C {devices/lab_pin.sym} 440 1790 0 1 {name=l131 lab=z3}
C {devices/lab_pin.sym} 440 1760 0 1 {name=l132 lab=vss}
T {output stage} 480 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1760 0 0 {name=M70 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1730 0 1 {name=l133 lab=z3}
C {devices/lab_pin.sym} 820 1760 0 0 {name=l134 lab=n2_3}
C {devices/lab_pin.sym} 860 1790 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 860 1760 0 1 {name=l136 lab=vss}
T {output stage} 900 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1760 0 0 {name=Cw3 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 1730 0 1 {name=l137 lab=q3}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l138 lab=vss}
T {wire estimate: feedback and next clock} 1320 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l139 lab=outb}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l140 lab=q3}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l142 lab=vdd}
T {output buffer} 60 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1980 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l143 lab=outb}
C {devices/lab_pin.sym} 400 1980 0 0 {name=l144 lab=q3}
C {devices/lab_pin.sym} 440 2010 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 440 1980 0 1 {name=l146 lab=vss}
T {output buffer} 480 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1980 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l147 lab=out}
C {devices/lab_pin.sym} 820 1980 0 0 {name=l148 lab=outb}
C {devices/lab_pin.sym} 860 2010 0 1 {name=l149 lab=vdd}
C {devices/lab_pin.sym} 860 1980 0 1 {name=l150 lab=vdd}
T {output buffer} 900 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1980 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l151 lab=out}
C {devices/lab_pin.sym} 1240 1980 0 0 {name=l152 lab=outb}
C {devices/lab_pin.sym} 1280 2010 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1280 1980 0 1 {name=l154 lab=vss}
T {output buffer} 1320 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 2300 0 0 {name=M71 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 2300 0 0 {name=l155 lab=clk}
C {devices/lab_pin.sym} -280 2270 0 1 {name=l156 lab=vdd}
C {devices/lab_pin.sym} -280 2330 0 1 {name=l157 lab=clk_n}
C {devices/lab_pin.sym} -280 2300 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 2420 0 0 {name=M72 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -320 2420 0 0 {name=l159 lab=clk}
C {devices/lab_pin.sym} -280 2390 0 1 {name=l160 lab=clk_n}
C {devices/lab_pin.sym} -280 2450 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} -280 2420 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2300 0 0 {name=M73 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2300 0 0 {name=l163 lab=clk_n}
C {devices/lab_pin.sym} 20 2270 0 1 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 20 2330 0 1 {name=l165 lab=clk_buf}
C {devices/lab_pin.sym} 20 2300 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=M74 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l167 lab=clk_n}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l168 lab=clk_buf}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l170 lab=vss}
T {input buffer: the first stage loads its clock differently in each state, which moved the feedback edge by 4 ps on alternate cycles} -340 2200 0 0 0.2 0.2 {}
T {W 1u / 0.5u: small, constant load on the feedback net} -300 2480 0 0 0.2 0.2 {}
T {W 2u / 1u: drives the first stage's four clock gates} 0 2480 0 0 0.2 0.2 {}
