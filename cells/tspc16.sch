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
T {Down counter, reset to 5 (q4 q3 q2 q1 = 0101). out is q4 inverted and first rises 14 I-cycles after the release, two before the count of 16.} -400 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M20 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=x1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=q1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {input stage} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 0 0 0 {name=M21 L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=n1_1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=clk}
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
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 lab=clk}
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
C {devices/lab_pin.sym} 1240 220 0 0 {name=l30 lab=clk}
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
C {devices/lab_pin.sym} 400 440 0 0 {name=l38 lab=clk}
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
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M44 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l63 lab=n1_2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l64 lab=rst}
C {devices/lab_pin.sym} 20 910 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l66 lab=vss}
T {preset: n1 low, so q2 resets low and stays low at release; minimum} 60 920 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=M80 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l139 lab=x4}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l140 lab=q4}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l142 lab=vdd}
T {input stage} 60 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1980 0 0 {name=M81 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1950 0 1 {name=l143 lab=n1_4}
C {devices/lab_pin.sym} 400 1980 0 0 {name=l144 lab=q3}
C {devices/lab_pin.sym} 440 2010 0 1 {name=l145 lab=x4}
C {devices/lab_pin.sym} 440 1980 0 1 {name=l146 lab=vdd}
T {input stage} 480 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 1980 0 0 {name=M82 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1950 0 1 {name=l147 lab=n1_4}
C {devices/lab_pin.sym} 820 1980 0 0 {name=l148 lab=q4}
C {devices/lab_pin.sym} 860 2010 0 1 {name=l149 lab=r4}
C {devices/lab_pin.sym} 860 1980 0 1 {name=l150 lab=vss}
T {input stage} 900 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1980 0 0 {name=M83 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1950 0 1 {name=l151 lab=r4}
C {devices/lab_pin.sym} 1240 1980 0 0 {name=l152 lab=rst_n}
C {devices/lab_pin.sym} 1280 2010 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 1280 1980 0 1 {name=l154 lab=vss}
T {reset: opens the n1 pull-down} 1320 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M84 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l155 lab=n1_4}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l156 lab=rst}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l158 lab=vss}
T {preset: n1 low, so q4 resets low and stays low at release; minimum} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2200 0 0 {name=M85 L=0.15 W=0.75 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l159 lab=n2_4}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l160 lab=q3}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l162 lab=vdd}
T {precharge} 480 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2200 0 0 {name=M86 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l163 lab=n2_4}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l164 lab=n1_4}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l165 lab=y4}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l166 lab=vss}
T {evaluate} 900 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2200 0 0 {name=M87 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l167 lab=y4}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l168 lab=q3}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 1280 2200 0 1 {name=l170 lab=vss}
T {evaluate} 1320 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=M88 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l171 lab=q4}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l172 lab=n2_4}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l174 lab=vdd}
T {output stage} 60 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2420 0 0 {name=M89 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2390 0 1 {name=l175 lab=q4}
C {devices/lab_pin.sym} 400 2420 0 0 {name=l176 lab=q3}
C {devices/lab_pin.sym} 440 2450 0 1 {name=l177 lab=z4}
C {devices/lab_pin.sym} 440 2420 0 1 {name=l178 lab=vss}
T {output stage} 480 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2420 0 0 {name=M90 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2390 0 1 {name=l179 lab=z4}
C {devices/lab_pin.sym} 820 2420 0 0 {name=l180 lab=n2_4}
C {devices/lab_pin.sym} 860 2450 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 860 2420 0 1 {name=l182 lab=vss}
T {output stage} 900 2460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 2420 0 0 {name=Cw4 m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 2390 0 1 {name=l183 lab=q4}
C {devices/lab_pin.sym} 1260 2450 0 1 {name=l184 lab=vss}
T {wire estimate: feedback and next clock} 1320 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2640 0 0 {name=M3 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2610 0 1 {name=l193 lab=out}
C {devices/lab_pin.sym} 820 2640 0 0 {name=l194 lab=q4}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 860 2640 0 1 {name=l196 lab=vdd}
T {output inverter: out is q4 inverted, one stage less after the release; drives fb wire, PFD and tspc8} 900 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2640 0 0 {name=M4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2610 0 1 {name=l197 lab=out}
C {devices/lab_pin.sym} 1240 2640 0 0 {name=l198 lab=q4}
C {devices/lab_pin.sym} 1280 2670 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1280 2640 0 1 {name=l200 lab=vss}
T {output inverter: out is q4 inverted, one stage less after the release; drives fb wire, PFD and tspc8} 1320 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 660 0 0 {name=M52 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l304 lab=n2_2}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l305 lab=rst_n}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l306 lab=vdd}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l307 lab=vdd}
T {preset: holds n2 high in reset, so q2 resets low; minimum, it only holds} 1740 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 1760 0 0 {name=M71 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1730 0 1 {name=l308 lab=q3}
C {devices/lab_pin.sym} 1660 1760 0 0 {name=l309 lab=rst_n}
C {devices/lab_pin.sym} 1700 1790 0 1 {name=l310 lab=vdd}
C {devices/lab_pin.sym} 1700 1760 0 1 {name=l311 lab=vdd}
T {preset: holds q3 high in reset while its clock q2 is low; minimum} 1740 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M53 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l320 lab=rst}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l321 lab=rst_n}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l322 lab=vdd}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l323 lab=vdd}
T {rst for the q2 and q4 presets; minimum, static} 1740 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l324 lab=rst}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l325 lab=rst_n}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l327 lab=vss}
T {rst for the q2 and q4 presets; minimum, static} 1740 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 2200 0 0 {name=M91 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2170 0 1 {name=l330 lab=n2_4}
C {devices/lab_pin.sym} 1660 2200 0 0 {name=l331 lab=rst_n}
C {devices/lab_pin.sym} 1700 2230 0 1 {name=l332 lab=vdd}
C {devices/lab_pin.sym} 1700 2200 0 1 {name=l333 lab=vdd}
T {preset: holds n2 high in reset, so q4 resets low; minimum, it only holds} 1740 2240 0 0 0.2 0.2 {}
