v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=in_p}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=in_n}
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=out}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=outb}
C {devices/ipin.sym} -400 -220 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 -190 0 0 {name=p8 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=ref_foot}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W 4u L 1u: 50 uA reference; 4 um2, because a 4 % tail current step between the I and Q buffers moves quadrature by 1.2 deg} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=1 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=tail_foot}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {12 units of the reference: 0.6 mA tail} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=an}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=in_p}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vss}
T {W 6u: offset small, load on the divider 10 fF} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=ap}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=in_n}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {W 6u: offset small, load on the divider 10 fF} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R1 W=2.85 L=6.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 0 250 0 1 {name=l18 lab=an}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 lab=vss}
T {1k: 0.6 V swing} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 420 220 0 0 {name=R2 W=2.85 L=6.8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 190 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 420 250 0 1 {name=l21 lab=ap}
C {devices/lab_pin.sym} 400 220 0 0 {name=l22 lab=vss}
T {1k: 0.6 V swing} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 220 0 0 {name=C20 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 190 0 1 {name=l23 lab=gp}
C {devices/lab_pin.sym} 840 250 0 1 {name=l24 lab=ap}
T {100 fF: 2x the inverter gate; more load here costs cmldiv its margin at ff and 125 C} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 220 0 0 {name=R20 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l25 lab=gp}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l26 lab=xn}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l27 lab=vss}
T {16k: input held at the trip point, 2.4 ns with C20} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M20 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l28 lab=xn}
C {devices/lab_pin.sym} -20 440 0 0 {name=l29 lab=gp}
C {devices/lab_pin.sym} 20 470 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 20 440 0 1 {name=l31 lab=vdd}
T {W 12u: self-biased at its own trip; its Vt offset is the largest quadrature term} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=M21 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 1 {name=l32 lab=xn}
C {devices/lab_pin.sym} 400 440 0 0 {name=l33 lab=gp}
C {devices/lab_pin.sym} 440 470 0 1 {name=l34 lab=xn_foot}
C {devices/lab_pin.sym} 440 440 0 1 {name=l35 lab=vss}
T {W 6u: self-biased at its own trip; its Vt offset is the largest quadrature term} 480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 440 0 0 {name=C21 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 410 0 1 {name=l36 lab=hn}
C {devices/lab_pin.sym} 840 470 0 1 {name=l37 lab=xn}
T {200 fF: the next trip offset drops out} 900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 440 0 0 {name=R21 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 410 0 1 {name=l38 lab=hn}
C {devices/lab_pin.sym} 1260 470 0 1 {name=l39 lab=yp_fb}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l40 lab=vss}
T {16k: input held at the trip point, 4 ns with C21} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M22 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 lab=yp}
C {devices/lab_pin.sym} -20 660 0 0 {name=l42 lab=hn}
C {devices/lab_pin.sym} 20 690 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 20 660 0 1 {name=l44 lab=vdd}
T {W 20u: self-biased gain stage, area for quadrature} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=M23 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l45 lab=yp}
C {devices/lab_pin.sym} 400 660 0 0 {name=l46 lab=hn}
C {devices/lab_pin.sym} 440 690 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 440 660 0 1 {name=l48 lab=vss}
T {W 10u: self-biased gain stage, area for quadrature} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=M24 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 630 0 1 {name=l49 lab=zn}
C {devices/lab_pin.sym} 820 660 0 0 {name=l50 lab=yp}
C {devices/lab_pin.sym} 860 690 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 860 660 0 1 {name=l52 lab=vdd}
T {W 24u: predriver, area for quadrature} 900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=M25 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l53 lab=zn}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l54 lab=yp}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l56 lab=vss}
T {W 12u: predriver, area for quadrature} 1320 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M26 L=0.15 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l57 lab=out}
C {devices/lab_pin.sym} -20 880 0 0 {name=l58 lab=zn}
C {devices/lab_pin.sym} 20 910 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 880 0 1 {name=l60 lab=vdd}
T {drives 80 fF: P/N 2.8 centres duty over corners} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=M27 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 400 880 0 0 {name=l62 lab=zn}
C {devices/lab_pin.sym} 440 910 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 440 880 0 1 {name=l64 lab=vss}
T {drives 80 fF: P/N 2.8 centres duty over corners} 480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 880 0 0 {name=C40 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 850 0 1 {name=l65 lab=gn}
C {devices/lab_pin.sym} 840 910 0 1 {name=l66 lab=an}
T {100 fF: 2x the inverter gate; more load here costs cmldiv its margin at ff and 125 C} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 880 0 0 {name=R40 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 850 0 1 {name=l67 lab=gn}
C {devices/lab_pin.sym} 1260 910 0 1 {name=l68 lab=xp}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l69 lab=vss}
T {16k: input held at the trip point, 2.4 ns with C40} 1320 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M40 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l70 lab=xp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l71 lab=gn}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l73 lab=vdd}
T {W 12u: self-biased at its own trip; its Vt offset is the largest quadrature term} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=M41 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l74 lab=xp}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l75 lab=gn}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l76 lab=xp_foot}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l77 lab=vss}
T {W 6u: self-biased at its own trip; its Vt offset is the largest quadrature term} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1100 0 0 {name=C41 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1070 0 1 {name=l78 lab=hp}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l79 lab=xp}
T {200 fF: the next trip offset drops out} 900 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1100 0 0 {name=R41 W=0.35 L=15 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l80 lab=hp}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l81 lab=yn_fb}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l82 lab=vss}
T {16k: input held at the trip point, 4 ns with C41} 1320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1320 0 0 {name=M42 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l83 lab=yn}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l84 lab=hp}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l86 lab=vdd}
T {W 20u: self-biased gain stage, area for quadrature} 60 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=M43 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1290 0 1 {name=l87 lab=yn}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l88 lab=hp}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l90 lab=vss}
T {W 10u: self-biased gain stage, area for quadrature} 480 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1320 0 0 {name=M44 L=0.15 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l91 lab=zp}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l92 lab=yn}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l94 lab=vdd}
T {W 24u: predriver, area for quadrature} 900 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=M45 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l95 lab=zp}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l96 lab=yn}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l98 lab=vss}
T {W 12u: predriver, area for quadrature} 1320 1360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M46 L=0.15 W=28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l99 lab=outb}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l100 lab=zp}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l102 lab=vdd}
T {drives 80 fF: P/N 2.8 centres duty over corners} 60 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1540 0 0 {name=M47 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l103 lab=outb}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l104 lab=zp}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l105 lab=vss}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l106 lab=vss}
T {drives 80 fF: P/N 2.8 centres duty over corners} 480 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 1540 0 0 {name=M30 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1510 0 1 {name=l107 lab=out}
C {devices/lab_pin.sym} 820 1540 0 0 {name=l108 lab=outb}
C {devices/lab_pin.sym} 860 1570 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 860 1540 0 1 {name=l110 lab=vdd}
T {cross-coupled: out and outb complementary} 900 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1540 0 0 {name=M31 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1510 0 1 {name=l111 lab=out}
C {devices/lab_pin.sym} 1240 1540 0 0 {name=l112 lab=outb}
C {devices/lab_pin.sym} 1280 1570 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1280 1540 0 1 {name=l114 lab=vss}
T {cross-coupled: out and outb complementary} 1320 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1760 0 0 {name=M32 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l115 lab=outb}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l116 lab=out}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l118 lab=vdd}
T {cross-coupled: out and outb complementary} 60 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1760 0 0 {name=M33 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1730 0 1 {name=l119 lab=outb}
C {devices/lab_pin.sym} 400 1760 0 0 {name=l120 lab=out}
C {devices/lab_pin.sym} 440 1790 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 440 1760 0 1 {name=l122 lab=vss}
T {cross-coupled: out and outb complementary} 480 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1760 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 840 1730 0 1 {name=l123 lab=an}
C {devices/lab_pin.sym} 840 1790 0 1 {name=l124 lab=vss}
T {wire estimate: 15 um local route} 900 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1760 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 1730 0 1 {name=l125 lab=ap}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l126 lab=vss}
T {wire estimate: 15 um local route} 1320 1800 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1980 0 0 {name=Cw3 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1950 0 1 {name=l127 lab=out}
C {devices/lab_pin.sym} 0 2010 0 1 {name=l128 lab=vss}
T {wire estimate: 15 um local route} 60 2020 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1980 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 420 1950 0 1 {name=l129 lab=outb}
C {devices/lab_pin.sym} 420 2010 0 1 {name=l130 lab=vss}
T {wire estimate: 15 um local route} 480 2020 0 0 0.2 0.2 {}
T {Enable: en low stops the reference and the tail, holds every self-biased input at a rail and leaves no path from vdd to vss; i and q low, ib and qb high} 0 2120 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M52 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l151 lab=ref_foot}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l152 lab=en}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l153 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l154 lab=vss}
T {W 2u: 28 mV at 50 uA; off, the reference's pfet rises to vdd and carries nothing} 60 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2200 0 0 {name=M53 L=0.15 W=2 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2170 0 1 {name=l155 lab=tail_foot}
C {devices/lab_pin.sym} 400 2200 0 0 {name=l156 lab=en}
C {devices/lab_pin.sym} 440 2230 0 1 {name=l157 lab=vss}
C {devices/lab_pin.sym} 440 2200 0 1 {name=l158 lab=vss}
T {12 units of M52, so both mirror sources sit equally high} 480 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2200 0 0 {name=M54 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2170 0 1 {name=l159 lab=xn_foot}
C {devices/lab_pin.sym} 820 2200 0 0 {name=l160 lab=en}
C {devices/lab_pin.sym} 860 2230 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l162 lab=vss}
T {W 12u: M21's footer, 2 times its width; off, xn has no path to vss} 900 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2200 0 0 {name=M55 L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2170 0 1 {name=l163 lab=xp_foot}
C {devices/lab_pin.sym} 1240 2200 0 0 {name=l164 lab=en}
C {devices/lab_pin.sym} 1280 2230 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 1280 2200 0 1 {name=l166 lab=vss}
T {W 12u: M41's footer, 2 times its width; off, xp has no path to vss} 1320 2240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2420 0 0 {name=M56 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2390 0 1 {name=l167 lab=yp}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l168 lab=en}
C {devices/lab_pin.sym} 20 2450 0 1 {name=l169 lab=yp_fb}
C {devices/lab_pin.sym} 20 2420 0 1 {name=l170 lab=vss}
T {W 2u with the W 6u pfet M57: transmission gate between yp and R21, on the driven side, where the predriver's gates outweigh its junctions} 60 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2420 0 0 {name=M57 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2390 0 1 {name=l171 lab=yp}
C {devices/lab_pin.sym} 400 2420 0 0 {name=l172 lab=en_b}
C {devices/lab_pin.sym} 440 2450 0 1 {name=l173 lab=yp_fb}
C {devices/lab_pin.sym} 440 2420 0 1 {name=l174 lab=vdd}
T {pfet half of M56's transmission gate} 480 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 2420 0 0 {name=M58 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2390 0 1 {name=l175 lab=yn}
C {devices/lab_pin.sym} 820 2420 0 0 {name=l176 lab=en}
C {devices/lab_pin.sym} 860 2450 0 1 {name=l177 lab=yn_fb}
C {devices/lab_pin.sym} 860 2420 0 1 {name=l178 lab=vss}
T {W 2u with the W 6u pfet M59: transmission gate between yn and R41, on the driven side, where the predriver's gates outweigh its junctions} 900 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2420 0 0 {name=M59 L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2390 0 1 {name=l179 lab=yn}
C {devices/lab_pin.sym} 1240 2420 0 0 {name=l180 lab=en_b}
C {devices/lab_pin.sym} 1280 2450 0 1 {name=l181 lab=yn_fb}
C {devices/lab_pin.sym} 1280 2420 0 1 {name=l182 lab=vdd}
T {pfet half of M58's transmission gate} 1320 2460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2610 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l184 lab=en}
C {devices/lab_pin.sym} 20 2670 0 1 {name=l185 lab=xn}
C {devices/lab_pin.sym} 20 2640 0 1 {name=l186 lab=vdd}
T {en low: xn and, through R20, gp to vdd} 60 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2640 0 0 {name=M61 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2610 0 1 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 400 2640 0 0 {name=l188 lab=en}
C {devices/lab_pin.sym} 440 2670 0 1 {name=l189 lab=xp}
C {devices/lab_pin.sym} 440 2640 0 1 {name=l190 lab=vdd}
T {en low: xp and, through R40, gn to vdd} 480 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 2640 0 0 {name=M62 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2610 0 1 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 820 2640 0 0 {name=l192 lab=en}
C {devices/lab_pin.sym} 860 2670 0 1 {name=l193 lab=yp_fb}
C {devices/lab_pin.sym} 860 2640 0 1 {name=l194 lab=vdd}
T {en low: R21 holds hn high, so yp and out are low} 900 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 2640 0 0 {name=M63 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2610 0 1 {name=l195 lab=yn_fb}
C {devices/lab_pin.sym} 1240 2640 0 0 {name=l196 lab=en_b}
C {devices/lab_pin.sym} 1280 2670 0 1 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1280 2640 0 1 {name=l198 lab=vss}
T {en low: R41 holds hp low, so yn and outb are high} 1320 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2860 0 0 {name=M64 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l199 lab=vdd}
C {devices/lab_pin.sym} -20 2860 0 0 {name=l200 lab=en}
C {devices/lab_pin.sym} 20 2890 0 1 {name=l201 lab=en_b}
C {devices/lab_pin.sym} 20 2860 0 1 {name=l202 lab=vdd}
T {enable inverter} 60 2900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 2860 0 0 {name=M65 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2830 0 1 {name=l203 lab=en_b}
C {devices/lab_pin.sym} 400 2860 0 0 {name=l204 lab=en}
C {devices/lab_pin.sym} 440 2890 0 1 {name=l205 lab=vss}
C {devices/lab_pin.sym} 440 2860 0 1 {name=l206 lab=vss}
T {enable inverter} 480 2900 0 0 0.2 0.2 {}
