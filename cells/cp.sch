v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -740 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -600 -710 0 0 {name=p4 lab=upb}
C {devices/ipin.sym} -600 -680 0 0 {name=p5 lab=dn}
C {devices/ipin.sym} -600 -650 0 0 {name=p6 lab=dnb}
C {devices/ipin.sym} -600 -620 0 0 {name=p7 lab=code3}
C {devices/ipin.sym} -600 -590 0 0 {name=p8 lab=code2}
C {devices/ipin.sym} -600 -560 0 0 {name=p9 lab=code1}
C {devices/ipin.sym} -600 -530 0 0 {name=p10 lab=code0}
C {devices/ipin.sym} -600 -500 0 0 {name=p11 lab=en}
C {devices/iopin.sym} -600 -470 0 0 {name=p12 lab=ibias}
C {devices/iopin.sym} -600 -440 0 0 {name=p13 lab=out}
T {unit enables: bias and trim loop stay up while en is low} -300 -1150 0 0 0.4 0.4 {}
C {sky130_stdcells/inv_1.sym} -200 -1050 0 0 {name=xinven VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -240 -1050 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -160 -1050 0 1 {name=l2 lab=enb}
C {sky130_stdcells/nand2_1.sym} -40 -1050 0 0 {name=xgatecode3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -100 -1070 0 0 {name=l3 lab=code3}
C {devices/lab_pin.sym} -100 -1030 0 0 {name=l4 lab=en}
C {devices/lab_pin.sym} 20 -1050 0 1 {name=l5 lab=code3b}
C {sky130_stdcells/inv_1.sym} 80 -970 0 0 {name=xoncode3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 40 -970 0 0 {name=l6 lab=code3b}
C {devices/lab_pin.sym} 120 -970 0 1 {name=l7 lab=code3on}
C {sky130_stdcells/nand2_1.sym} 220 -1050 0 0 {name=xgatecode2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -1070 0 0 {name=l8 lab=code2}
C {devices/lab_pin.sym} 160 -1030 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 280 -1050 0 1 {name=l10 lab=code2b}
C {sky130_stdcells/inv_1.sym} 340 -970 0 0 {name=xoncode2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 300 -970 0 0 {name=l11 lab=code2b}
C {devices/lab_pin.sym} 380 -970 0 1 {name=l12 lab=code2on}
C {sky130_stdcells/nand2_1.sym} 480 -1050 0 0 {name=xgatecode1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 420 -1070 0 0 {name=l13 lab=code1}
C {devices/lab_pin.sym} 420 -1030 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 540 -1050 0 1 {name=l15 lab=code1b}
C {sky130_stdcells/inv_1.sym} 600 -970 0 0 {name=xoncode1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 -970 0 0 {name=l16 lab=code1b}
C {devices/lab_pin.sym} 640 -970 0 1 {name=l17 lab=code1on}
C {sky130_stdcells/nand2_1.sym} 740 -1050 0 0 {name=xgatecode0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 680 -1070 0 0 {name=l18 lab=code0}
C {devices/lab_pin.sym} 680 -1030 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 800 -1050 0 1 {name=l20 lab=code0b}
C {sky130_stdcells/inv_1.sym} 860 -970 0 0 {name=xoncode0 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 820 -970 0 0 {name=l21 lab=code0b}
C {devices/lab_pin.sym} 900 -970 0 1 {name=l22 lab=code0on}
T {reference branch and bias lines} -300 -850 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNREF L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l23 lab=ibias}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l25 lab=nrefs}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l26 lab=vss}
T {two units: ib_cp = 2 Iu, L 2u for flicker} 60 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MNREFSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -730 0 1 {name=l27 lab=nrefs}
C {devices/lab_pin.sym} 380 -700 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 420 -670 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 420 -700 0 1 {name=l30 lab=vss}
T {replica of the code switches} 460 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -700 0 0 {name=MNPB L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -730 0 1 {name=l31 lab=pbias}
C {devices/lab_pin.sym} 780 -700 0 0 {name=l32 lab=ibias}
C {devices/lab_pin.sym} 820 -670 0 1 {name=l33 lab=npbs}
C {devices/lab_pin.sym} 820 -700 0 1 {name=l34 lab=vss}
T {2 Iu into the pfet diode} 860 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=MNPBSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -730 0 1 {name=l35 lab=npbs}
C {devices/lab_pin.sym} 1180 -700 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1220 -670 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 -700 0 1 {name=l38 lab=vss}
T {replica of the code switches} 1260 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -700 0 0 {name=MPREF L=1.5 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -730 0 1 {name=l39 lab=prefs}
C {devices/lab_pin.sym} 1580 -700 0 0 {name=l40 lab=pbias}
C {devices/lab_pin.sym} 1620 -670 0 1 {name=l41 lab=pbias}
C {devices/lab_pin.sym} 1620 -700 0 1 {name=l42 lab=vdd}
T {pfet diode, two units} 1660 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=MPREFSW L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} -20 -550 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 20 -520 0 1 {name=l45 lab=prefs}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l46 lab=vdd}
T {replica of the code switches} 60 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -550 0 0 {name=MNAB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -580 0 1 {name=l47 lab=pamp}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l48 lab=ibias}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l50 lab=vss}
T {one unit for the amplifier loads} 460 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -550 0 0 {name=MPAB L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -580 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l52 lab=pamp}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l53 lab=pamp}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l54 lab=vdd}
T {load bias: long, low overdrive} 860 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -550 0 0 {name=MNCB L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -580 0 1 {name=l55 lab=vcas}
C {devices/lab_pin.sym} 1180 -550 0 0 {name=l56 lab=ibias}
C {devices/lab_pin.sym} 1220 -520 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1220 -550 0 1 {name=l58 lab=vss}
T {one unit through RCAS} 1260 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -550 0 0 {name=MPCB L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 -580 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1580 -550 0 0 {name=l60 lab=xcas}
C {devices/lab_pin.sym} 1620 -520 0 1 {name=l61 lab=xcas}
C {devices/lab_pin.sym} 1620 -550 0 1 {name=l62 lab=vdd}
T {lvt: the cascode gate stays above 0.5 V at ss, -40 C} 1660 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=RCAS W=1.41 L=90 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l63 lab=xcas}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l64 lab=vcas}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l65 lab=vss}
T {0.3 V at Iu, so the load sources keep 0.25 V} 60 -420 0 0 0.2 0.2 {}
T {binary-weighted sources: Icp = (8 + code) Iu} -300 -150 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPSWfix L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l67 lab=enb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l68 lab=psfix}
C {devices/lab_pin.sym} 20 0 0 1 {name=l69 lab=vdd}
T {W 4u a unit: under 10 mV} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MPfix L=1.5 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l70 lab=psfix}
C {devices/lab_pin.sym} 380 0 0 0 {name=l71 lab=pbias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l72 lab=pt}
C {devices/lab_pin.sym} 420 0 0 1 {name=l73 lab=vdd}
T {8 units} 460 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MNfix L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l74 lab=nt}
C {devices/lab_pin.sym} 780 0 0 0 {name=l75 lab=ibias}
C {devices/lab_pin.sym} 820 30 0 1 {name=l76 lab=nsfix}
C {devices/lab_pin.sym} 820 0 0 1 {name=l77 lab=vss}
T {8 units, L 2u for flicker} 860 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNSWfix L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l78 lab=nsfix}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l79 lab=en}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l81 lab=vss}
T {W 2u a unit} 1260 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MPSWb0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l83 lab=code0b}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l84 lab=psb0}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l85 lab=vdd}
T {W 4u a unit: under 10 mV} 1660 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MPb0 L=1.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l86 lab=psb0}
C {devices/lab_pin.sym} -20 150 0 0 {name=l87 lab=pbias}
C {devices/lab_pin.sym} 20 180 0 1 {name=l88 lab=pt}
C {devices/lab_pin.sym} 20 150 0 1 {name=l89 lab=vdd}
T {1 unit} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=MNb0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 1 {name=l90 lab=nt}
C {devices/lab_pin.sym} 380 150 0 0 {name=l91 lab=ibias}
C {devices/lab_pin.sym} 420 180 0 1 {name=l92 lab=nsb0}
C {devices/lab_pin.sym} 420 150 0 1 {name=l93 lab=vss}
T {1 unit, L 2u for flicker} 460 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=MNSWb0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 1 {name=l94 lab=nsb0}
C {devices/lab_pin.sym} 780 150 0 0 {name=l95 lab=code0on}
C {devices/lab_pin.sym} 820 180 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 820 150 0 1 {name=l97 lab=vss}
T {W 2u a unit} 860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MPSWb1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l98 lab=vdd}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l99 lab=code1b}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l100 lab=psb1}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l101 lab=vdd}
T {W 4u a unit: under 10 mV} 1260 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MPb1 L=1.5 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l102 lab=psb1}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l103 lab=pbias}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l104 lab=pt}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l105 lab=vdd}
T {2 units} 1660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MNb1 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 1 {name=l106 lab=nt}
C {devices/lab_pin.sym} -20 300 0 0 {name=l107 lab=ibias}
C {devices/lab_pin.sym} 20 330 0 1 {name=l108 lab=nsb1}
C {devices/lab_pin.sym} 20 300 0 1 {name=l109 lab=vss}
T {2 units, L 2u for flicker} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MNSWb1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 1 {name=l110 lab=nsb1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l111 lab=code1on}
C {devices/lab_pin.sym} 420 330 0 1 {name=l112 lab=vss}
C {devices/lab_pin.sym} 420 300 0 1 {name=l113 lab=vss}
T {W 2u a unit} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MPSWb2 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 1 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l115 lab=code2b}
C {devices/lab_pin.sym} 820 330 0 1 {name=l116 lab=psb2}
C {devices/lab_pin.sym} 820 300 0 1 {name=l117 lab=vdd}
T {W 4u a unit: under 10 mV} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MPb2 L=1.5 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l118 lab=psb2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l119 lab=pbias}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l120 lab=pt}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l121 lab=vdd}
T {4 units} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MNb2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l122 lab=nt}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l123 lab=ibias}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l124 lab=nsb2}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l125 lab=vss}
T {4 units, L 2u for flicker} 1660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MNSWb2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 1 {name=l126 lab=nsb2}
C {devices/lab_pin.sym} -20 450 0 0 {name=l127 lab=code2on}
C {devices/lab_pin.sym} 20 480 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 20 450 0 1 {name=l129 lab=vss}
T {W 2u a unit} 60 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MPSWb3 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 380 450 0 0 {name=l131 lab=code3b}
C {devices/lab_pin.sym} 420 480 0 1 {name=l132 lab=psb3}
C {devices/lab_pin.sym} 420 450 0 1 {name=l133 lab=vdd}
T {W 4u a unit: under 10 mV} 460 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MPb3 L=1.5 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 1 {name=l134 lab=psb3}
C {devices/lab_pin.sym} 780 450 0 0 {name=l135 lab=pbias}
C {devices/lab_pin.sym} 820 480 0 1 {name=l136 lab=pt}
C {devices/lab_pin.sym} 820 450 0 1 {name=l137 lab=vdd}
T {8 units} 860 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 450 0 0 {name=MNb3 L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l138 lab=nt}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l139 lab=ibias}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l140 lab=nsb3}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l141 lab=vss}
T {8 units, L 2u for flicker} 1260 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=MNSWb3 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l142 lab=nsb3}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l143 lab=code3on}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l144 lab=vss}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l145 lab=vss}
T {W 2u a unit} 1660 430 0 0 0.2 0.2 {}
T {current steering} -300 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MUPO L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l146 lab=out}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l147 lab=upb}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l148 lab=pt}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l149 lab=vdd}
T {W 12u: keeps the units out of triode at 322 uA and out = 1.25 V, ss, 1.71 V, -40 C} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MUPD L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l150 lab=dump}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l151 lab=up}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l152 lab=pt}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l153 lab=vdd}
T {matches MUPO} 460 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MDNO L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l154 lab=out}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l155 lab=dn}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l156 lab=nt}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l157 lab=vss}
T {W 4u: about 30 mV at 322 uA} 860 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MDND L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l158 lab=dump}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l159 lab=dnb}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l160 lab=nt}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l161 lab=vss}
T {matches MDNO} 1260 980 0 0 0.2 0.2 {}
T {dump buffer: native pair folded into current-source loads} -300 1250 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1400 0 0 {name=MBT L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l162 lab=bt}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l163 lab=ibias}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l164 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l165 lab=vss}
T {2 Iu tail} 60 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 1400 0 0 {name=MBN1 L=0.8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l166 lab=b1}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l167 lab=out}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l168 lab=bt}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l169 lab=vss}
T {native: Vgs near 0 V, so one pair covers 0.45 to 1.25 V} 460 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 1400 0 0 {name=MBN2 L=0.8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l170 lab=b2}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l171 lab=dump}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l172 lab=bt}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l173 lab=vss}
T {feedback input} 860 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1400 0 0 {name=MBS1 L=1 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1370 0 1 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l175 lab=pamp}
C {devices/lab_pin.sym} 1220 1430 0 1 {name=l176 lab=b1}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l177 lab=vdd}
T {2 Iu load source} 1260 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1400 0 0 {name=MBS2 L=1 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1370 0 1 {name=l178 lab=vdd}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l179 lab=pamp}
C {devices/lab_pin.sym} 1620 1430 0 1 {name=l180 lab=b2}
C {devices/lab_pin.sym} 1620 1400 0 1 {name=l181 lab=vdd}
T {2 Iu load source} 1660 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1550 0 0 {name=MBC1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l182 lab=b1}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l183 lab=vcas}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l184 lab=bm}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l185 lab=vdd}
T {lvt cascode, Iu at balance} 60 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 1550 0 0 {name=MBC2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 1520 0 1 {name=l186 lab=b2}
C {devices/lab_pin.sym} 380 1550 0 0 {name=l187 lab=vcas}
C {devices/lab_pin.sym} 420 1580 0 1 {name=l188 lab=dump}
C {devices/lab_pin.sym} 420 1550 0 1 {name=l189 lab=vdd}
T {lvt cascode, Iu at balance} 460 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1550 0 0 {name=MBM1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1520 0 1 {name=l190 lab=bm}
C {devices/lab_pin.sym} 780 1550 0 0 {name=l191 lab=bm}
C {devices/lab_pin.sym} 820 1580 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 820 1550 0 1 {name=l193 lab=vss}
T {one unit: mirror of the folded branch} 860 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1550 0 0 {name=MBM2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1520 0 1 {name=l194 lab=dump}
C {devices/lab_pin.sym} 1180 1550 0 0 {name=l195 lab=bm}
C {devices/lab_pin.sym} 1220 1580 0 1 {name=l196 lab=vss}
C {devices/lab_pin.sym} 1220 1550 0 1 {name=l197 lab=vss}
T {one unit} 1260 1530 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1550 0 0 {name=CDUMP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 1520 0 1 {name=l198 lab=dump}
C {devices/lab_pin.sym} 1600 1580 0 1 {name=l199 lab=vss}
T {0.8 pF holds the dump node through a pump pulse} 1660 1530 0 0 0.2 0.2 {}
T {replica branch and trim amplifier} -300 1950 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2100 0 0 {name=MRPSW L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l200 lab=vdd}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l201 lab=vss}
C {devices/lab_pin.sym} 20 2130 0 1 {name=l202 lab=rps}
C {devices/lab_pin.sym} 20 2100 0 1 {name=l203 lab=vdd}
T {replica of the code switches} 60 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MRP L=1.5 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 1 {name=l204 lab=rps}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l205 lab=pbias}
C {devices/lab_pin.sym} 420 2130 0 1 {name=l206 lab=rpt}
C {devices/lab_pin.sym} 420 2100 0 1 {name=l207 lab=vdd}
T {two units, as the reference} 460 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2100 0 0 {name=MRPON L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 1 {name=l208 lab=rep}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l209 lab=vss}
C {devices/lab_pin.sym} 820 2130 0 1 {name=l210 lab=rpt}
C {devices/lab_pin.sym} 820 2100 0 1 {name=l211 lab=vdd}
T {on-switch scaled to 2 of 16 units} 860 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2100 0 0 {name=MRNON L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 1 {name=l212 lab=rep}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 1220 2130 0 1 {name=l214 lab=rnt}
C {devices/lab_pin.sym} 1220 2100 0 1 {name=l215 lab=vss}
T {on-switch scaled to 2 of 16 units} 1260 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MRN L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l216 lab=rnt}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l217 lab=ibias}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l218 lab=rns}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l219 lab=vss}
T {two units, as the reference} 1660 2080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2250 0 0 {name=MRNSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2220 0 1 {name=l220 lab=rns}
C {devices/lab_pin.sym} -20 2250 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l222 lab=vss}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l223 lab=vss}
T {replica of the code switches} 60 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2250 0 0 {name=CREP model=cap_mim_m3_1 W=38 L=38 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2220 0 1 {name=l224 lab=rep}
C {devices/lab_pin.sym} 400 2280 0 1 {name=l225 lab=repf}
T {2.9 pF: dominant pole of the trim loop; its lower plate on the replica follower, so vctrl's moves need no replica current} 460 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2250 0 0 {name=MTT L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2220 0 1 {name=l226 lab=tt}
C {devices/lab_pin.sym} 780 2250 0 0 {name=l227 lab=ibias}
C {devices/lab_pin.sym} 820 2280 0 1 {name=l228 lab=vss}
C {devices/lab_pin.sym} 820 2250 0 1 {name=l229 lab=vss}
T {one-unit tail: trim range +-Iu, low gain against the pbias pole} 860 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 2250 0 0 {name=MTN1 L=0.8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2220 0 1 {name=l230 lab=t1}
C {devices/lab_pin.sym} 1180 2250 0 0 {name=l231 lab=rep}
C {devices/lab_pin.sym} 1220 2280 0 1 {name=l232 lab=tt}
C {devices/lab_pin.sym} 1220 2250 0 1 {name=l233 lab=vss}
T {native pair, as in the dump buffer} 1260 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1600 2250 0 0 {name=MTN2 L=0.8 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 2220 0 1 {name=l234 lab=t2}
C {devices/lab_pin.sym} 1580 2250 0 0 {name=l235 lab=out}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l236 lab=tt}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l237 lab=vss}
T {matches MTN1} 1660 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MTS1 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=l238 lab=vdd}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l239 lab=pamp}
C {devices/lab_pin.sym} 20 2430 0 1 {name=l240 lab=t1}
C {devices/lab_pin.sym} 20 2400 0 1 {name=l241 lab=vdd}
T {Iu load source} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MTS2 L=1 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l243 lab=pamp}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l244 lab=t2}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l245 lab=vdd}
T {Iu load source} 460 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 2400 0 0 {name=MTC1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l246 lab=t1}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l247 lab=vcas}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l248 lab=tm}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l249 lab=vdd}
T {lvt cascode, Iu/2 at balance} 860 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 2400 0 0 {name=MTC2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 1 {name=l250 lab=t2}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l251 lab=vcas}
C {devices/lab_pin.sym} 1220 2430 0 1 {name=l252 lab=pbias}
C {devices/lab_pin.sym} 1220 2400 0 1 {name=l253 lab=vdd}
T {lvt cascode, Iu/2 at balance} 1260 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2400 0 0 {name=MTM1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 1 {name=l254 lab=tm}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l255 lab=tm}
C {devices/lab_pin.sym} 1620 2430 0 1 {name=l256 lab=vss}
C {devices/lab_pin.sym} 1620 2400 0 1 {name=l257 lab=vss}
T {half unit: mirror of the folded branch} 1660 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2550 0 0 {name=MTM2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2520 0 1 {name=l258 lab=pbias}
C {devices/lab_pin.sym} -20 2550 0 0 {name=l259 lab=tm}
C {devices/lab_pin.sym} 20 2580 0 1 {name=l260 lab=vss}
C {devices/lab_pin.sym} 20 2550 0 1 {name=l261 lab=vss}
T {trim output: up to Iu into or out of the pfet diode} 60 2530 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2800 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 0 2770 0 1 {name=l262 lab=out}
C {devices/lab_pin.sym} 0 2830 0 1 {name=l263 lab=vss}
T {output route to the filter} 40 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 2800 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 400 2770 0 1 {name=l264 lab=pt}
C {devices/lab_pin.sym} 400 2830 0 1 {name=l265 lab=vss}
T {source rail of the steering pfets} 440 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 2800 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 800 2770 0 1 {name=l266 lab=nt}
C {devices/lab_pin.sym} 800 2830 0 1 {name=l267 lab=vss}
T {source rail of the steering nfets} 840 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2800 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1200 2770 0 1 {name=l268 lab=dump}
C {devices/lab_pin.sym} 1200 2830 0 1 {name=l269 lab=vss}
T {dump route to the buffer} 1240 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 2800 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 2770 0 1 {name=l270 lab=pbias}
C {devices/lab_pin.sym} 1600 2830 0 1 {name=l271 lab=vss}
T {pfet gate line across the units} 1640 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 2800 0 0 {name=Cw6 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 2000 2770 0 1 {name=l272 lab=ibias}
C {devices/lab_pin.sym} 2000 2830 0 1 {name=l273 lab=vss}
T {nfet gate line across the units} 2040 2790 0 0 0.2 0.2 {}

T {replica follower: a copy of the dump buffer that drives only CREP, so rep rides on out and pbias need not charge it} -300 3350 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3500 0 0 {name=MFT L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3470 0 1 {name=lf162 lab=ft}
C {devices/lab_pin.sym} -20 3500 0 0 {name=lf163 lab=ibias}
C {devices/lab_pin.sym} 20 3530 0 1 {name=lf164 lab=vss}
C {devices/lab_pin.sym} 20 3500 0 1 {name=lf165 lab=vss}
T {2 Iu tail} 60 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 3500 0 0 {name=MFN1 L=0.8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3470 0 1 {name=lf166 lab=f1}
C {devices/lab_pin.sym} 380 3500 0 0 {name=lf167 lab=out}
C {devices/lab_pin.sym} 420 3530 0 1 {name=lf168 lab=ft}
C {devices/lab_pin.sym} 420 3500 0 1 {name=lf169 lab=vss}
T {native: Vgs near 0 V, so one pair covers 0.45 to 1.25 V} 460 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 3500 0 0 {name=MFN2 L=0.8 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {devices/lab_pin.sym} 820 3470 0 1 {name=lf170 lab=f2}
C {devices/lab_pin.sym} 780 3500 0 0 {name=lf171 lab=repf}
C {devices/lab_pin.sym} 820 3530 0 1 {name=lf172 lab=ft}
C {devices/lab_pin.sym} 820 3500 0 1 {name=lf173 lab=vss}
T {feedback input} 860 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3500 0 0 {name=MFS1 L=1 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3470 0 1 {name=lf174 lab=vdd}
C {devices/lab_pin.sym} 1180 3500 0 0 {name=lf175 lab=pamp}
C {devices/lab_pin.sym} 1220 3530 0 1 {name=lf176 lab=f1}
C {devices/lab_pin.sym} 1220 3500 0 1 {name=lf177 lab=vdd}
T {2 Iu load source} 1260 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3500 0 0 {name=MFS2 L=1 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3470 0 1 {name=lf178 lab=vdd}
C {devices/lab_pin.sym} 1580 3500 0 0 {name=lf179 lab=pamp}
C {devices/lab_pin.sym} 1620 3530 0 1 {name=lf180 lab=f2}
C {devices/lab_pin.sym} 1620 3500 0 1 {name=lf181 lab=vdd}
T {2 Iu load source} 1660 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 3650 0 0 {name=MFC1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 3620 0 1 {name=lf182 lab=f1}
C {devices/lab_pin.sym} -20 3650 0 0 {name=lf183 lab=vcas}
C {devices/lab_pin.sym} 20 3680 0 1 {name=lf184 lab=fm}
C {devices/lab_pin.sym} 20 3650 0 1 {name=lf185 lab=vdd}
T {lvt cascode, Iu at balance} 60 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3650 0 0 {name=MFC2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3620 0 1 {name=lf186 lab=f2}
C {devices/lab_pin.sym} 380 3650 0 0 {name=lf187 lab=vcas}
C {devices/lab_pin.sym} 420 3680 0 1 {name=lf188 lab=repf}
C {devices/lab_pin.sym} 420 3650 0 1 {name=lf189 lab=vdd}
T {lvt cascode, Iu at balance} 460 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 3650 0 0 {name=MFM1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 3620 0 1 {name=lf190 lab=fm}
C {devices/lab_pin.sym} 780 3650 0 0 {name=lf191 lab=fm}
C {devices/lab_pin.sym} 820 3680 0 1 {name=lf192 lab=vss}
C {devices/lab_pin.sym} 820 3650 0 1 {name=lf193 lab=vss}
T {one unit: mirror of the folded branch} 860 3630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 3650 0 0 {name=MFM2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 3620 0 1 {name=lf194 lab=repf}
C {devices/lab_pin.sym} 1180 3650 0 0 {name=lf195 lab=fm}
C {devices/lab_pin.sym} 1220 3680 0 1 {name=lf196 lab=vss}
C {devices/lab_pin.sym} 1220 3650 0 1 {name=lf197 lab=vss}
T {one unit} 1260 3630 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 3350 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 3320 0 1 {name=lf268 lab=repf}
C {devices/lab_pin.sym} 1600 3380 0 1 {name=lf269 lab=vss}
T {follower route to CREP} 1640 3340 0 0 0.2 0.2 {}
