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
C {devices/opin.sym} -400 -280 0 0 {name=p5 lab=ip}
C {devices/opin.sym} -400 -250 0 0 {name=p6 lab=in}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=iq}
C {devices/opin.sym} -400 -190 0 0 {name=p8 lab=iqb}
C {devices/ipin.sym} -400 -160 0 0 {name=p9 lab=ibias}
C {devices/ipin.sym} -400 -130 0 0 {name=p10 lab=en}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2.86 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {W 2.86u: 50 uA, a seventh of a clock device} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=en_b}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {en low: clock bias to ground} 480 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 lab=en_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {enable inverter} 900 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 lab=en_b}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {enable inverter} 1320 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 1 {name=l17 lab=ck_p}
C {devices/lab_pin.sym} 0 250 0 1 {name=l18 lab=in_p}
T {200 fF: 6x the clock gate, bottom plate on the tank} 60 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 220 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 190 0 1 {name=l19 lab=ck_n}
C {devices/lab_pin.sym} 420 250 0 1 {name=l20 lab=in_n}
T {200 fF: 6x the clock gate, bottom plate on the tank} 480 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 220 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 190 0 1 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 840 250 0 1 {name=l22 lab=ck_p}
C {devices/lab_pin.sym} 820 220 0 0 {name=l23 lab=vss}
T {20k: 40 MHz high-pass to the clock bias} 900 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 220 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 190 0 1 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 1260 250 0 1 {name=l25 lab=ck_n}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l26 lab=vss}
T {20k: 40 MHz high-pass to the clock bias} 1320 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M11 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l27 lab=a1}
C {devices/lab_pin.sym} -20 440 0 0 {name=l28 lab=ck_p}
C {devices/lab_pin.sym} 20 470 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l30 lab=vss}
T {W 20u: 0.35 mA at DC, mirror of M1} 60 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=M12 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 410 0 1 {name=l31 lab=b1}
C {devices/lab_pin.sym} 400 440 0 0 {name=l32 lab=ck_n}
C {devices/lab_pin.sym} 440 470 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 440 440 0 1 {name=l34 lab=vss}
T {W 20u: 0.35 mA at DC, mirror of M1} 480 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=M13 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 410 0 1 {name=l35 lab=in}
C {devices/lab_pin.sym} 820 440 0 0 {name=l36 lab=iqb}
C {devices/lab_pin.sym} 860 470 0 1 {name=l37 lab=a1}
C {devices/lab_pin.sym} 860 440 0 1 {name=l38 lab=vss}
T {W 8u lvt: headroom under the loads} 900 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 440 0 0 {name=M14 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l39 lab=ip}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l40 lab=iq}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l41 lab=a1}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l42 lab=vss}
T {W 8u lvt: headroom under the loads} 1320 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M15 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l43 lab=in}
C {devices/lab_pin.sym} -20 660 0 0 {name=l44 lab=ip}
C {devices/lab_pin.sym} 20 690 0 1 {name=l45 lab=b1}
C {devices/lab_pin.sym} 20 660 0 1 {name=l46 lab=vss}
T {W 10u lvt: loop gain 2 at 500 ohm} 60 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 660 0 0 {name=M16 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 630 0 1 {name=l47 lab=ip}
C {devices/lab_pin.sym} 400 660 0 0 {name=l48 lab=in}
C {devices/lab_pin.sym} 440 690 0 1 {name=l49 lab=b1}
C {devices/lab_pin.sym} 440 660 0 1 {name=l50 lab=vss}
T {W 10u lvt: loop gain 2 at 500 ohm} 480 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 660 0 0 {name=R10 W=2.85 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 630 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 840 690 0 1 {name=l52 lab=ip}
C {devices/lab_pin.sym} 820 660 0 0 {name=l53 lab=vss}
T {500 ohm: 0.6 V swing at 1.2 mA} 900 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 660 0 0 {name=R11 W=2.85 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1260 690 0 1 {name=l55 lab=in}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l56 lab=vss}
T {500 ohm: 0.6 V swing at 1.2 mA} 1320 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=M21 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 850 0 1 {name=l57 lab=a2}
C {devices/lab_pin.sym} -20 880 0 0 {name=l58 lab=ck_n}
C {devices/lab_pin.sym} 20 910 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 20 880 0 1 {name=l60 lab=vss}
T {W 20u: 0.35 mA at DC, mirror of M1} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=M22 L=0.15 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 850 0 1 {name=l61 lab=b2}
C {devices/lab_pin.sym} 400 880 0 0 {name=l62 lab=ck_p}
C {devices/lab_pin.sym} 440 910 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 440 880 0 1 {name=l64 lab=vss}
T {W 20u: 0.35 mA at DC, mirror of M1} 480 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 880 0 0 {name=M23 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 860 850 0 1 {name=l65 lab=iqb}
C {devices/lab_pin.sym} 820 880 0 0 {name=l66 lab=ip}
C {devices/lab_pin.sym} 860 910 0 1 {name=l67 lab=a2}
C {devices/lab_pin.sym} 860 880 0 1 {name=l68 lab=vss}
T {W 8u lvt: headroom under the loads} 900 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 880 0 0 {name=M24 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l69 lab=iq}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l70 lab=in}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l71 lab=a2}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l72 lab=vss}
T {W 8u lvt: headroom under the loads} 1320 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M25 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l73 lab=iqb}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l74 lab=iq}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l75 lab=b2}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l76 lab=vss}
T {W 10u lvt: loop gain 2 at 500 ohm} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1100 0 0 {name=M26 L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l77 lab=iq}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l78 lab=iqb}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l79 lab=b2}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l80 lab=vss}
T {W 10u lvt: loop gain 2 at 500 ohm} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 840 1100 0 0 {name=R20 W=2.85 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1070 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 840 1130 0 1 {name=l82 lab=iq}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l83 lab=vss}
T {500 ohm: 0.6 V swing at 1.2 mA} 900 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1260 1100 0 0 {name=R21 W=2.85 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l85 lab=iqb}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l86 lab=vss}
T {500 ohm: 0.6 V swing at 1.2 mA} 1320 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1320 0 0 {name=Cw1 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l87 lab=ip}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l88 lab=vss}
T {wire estimate: 40 um to the buffer} 60 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1320 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l89 lab=in}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l90 lab=vss}
T {wire estimate: 40 um to the buffer} 480 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 840 1320 0 0 {name=Cw3 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 840 1290 0 1 {name=l91 lab=iq}
C {devices/lab_pin.sym} 840 1350 0 1 {name=l92 lab=vss}
T {wire estimate: 40 um to the buffer} 900 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 1260 1320 0 0 {name=Cw4 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1260 1290 0 1 {name=l93 lab=iqb}
C {devices/lab_pin.sym} 1260 1350 0 1 {name=l94 lab=vss}
T {wire estimate: 40 um to the buffer} 1320 1360 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1540 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l95 lab=ck_p}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l96 lab=vss}
T {wire estimate: clock pair gates} 60 1580 0 0 0.2 0.2 {}
C {devices/capa.sym} 420 1540 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l97 lab=ck_n}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l98 lab=vss}
T {wire estimate: clock pair gates} 480 1580 0 0 0.2 0.2 {}
