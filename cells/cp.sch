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
T {reference branch} -300 -850 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -700 0 0 {name=MNREF L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 1 {name=l23 lab=ibias}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l24 lab=ibias}
C {devices/lab_pin.sym} 20 -670 0 1 {name=l25 lab=nrefs}
C {devices/lab_pin.sym} 20 -700 0 1 {name=l26 lab=vss}
T {two units: ib_cp = 2 Iu, L 2u for flicker} 60 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -600 0 0 {name=MNREFSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l27 lab=nrefs}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l30 lab=vss}
T {replica of the code switches} 60 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -650 0 0 {name=MNPB L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -680 0 1 {name=l31 lab=pbias}
C {devices/lab_pin.sym} 380 -650 0 0 {name=l32 lab=ibias}
C {devices/lab_pin.sym} 420 -620 0 1 {name=l33 lab=npbs}
C {devices/lab_pin.sym} 420 -650 0 1 {name=l34 lab=vss}
T {2 Iu into the pfet diode} 460 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -550 0 0 {name=MNPBSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -580 0 1 {name=l35 lab=npbs}
C {devices/lab_pin.sym} 380 -550 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 420 -520 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 420 -550 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -650 0 0 {name=MPREF L=1.5 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l39 lab=pbias}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l40 lab=pbias}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l41 lab=prefs}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l42 lab=vdd}
T {pfet diode, two units} 660 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -750 0 0 {name=MPREFSW L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -720 0 1 {name=l43 lab=prefs}
C {devices/lab_pin.sym} 580 -750 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 620 -780 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 620 -750 0 1 {name=l46 lab=vdd}
T {replica of the code switches} 660 -770 0 0 0.2 0.2 {}
T {binary-weighted sources: Icp = (8 + code) Iu} -300 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -350 0 0 {name=MPSWfix L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -320 0 1 {name=l47 lab=psfix}
C {devices/lab_pin.sym} -20 -350 0 0 {name=l48 lab=enb}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l50 lab=vdd}
T {W 32 u: under 10 mV at 112 uA} 60 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPfix L=1.5 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l51 lab=pt}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l52 lab=pbias}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l53 lab=psfix}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l54 lab=vdd}
T {8 units} 60 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=MNfix L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -80 0 1 {name=l55 lab=nt}
C {devices/lab_pin.sym} -20 -50 0 0 {name=l56 lab=ibias}
C {devices/lab_pin.sym} 20 -20 0 1 {name=l57 lab=nsfix}
C {devices/lab_pin.sym} 20 -50 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNSWfix L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 1 {name=l59 lab=nsfix}
C {devices/lab_pin.sym} -20 50 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 20 80 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -350 0 0 {name=MPSWb0 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -320 0 1 {name=l63 lab=psb0}
C {devices/lab_pin.sym} 180 -350 0 0 {name=l64 lab=code0b}
C {devices/lab_pin.sym} 220 -380 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 220 -350 0 1 {name=l66 lab=vdd}
T {W 4 u: under 10 mV at 14 uA} 260 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -250 0 0 {name=MPb0 L=1.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -220 0 1 {name=l67 lab=pt}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l68 lab=pbias}
C {devices/lab_pin.sym} 220 -280 0 1 {name=l69 lab=psb0}
C {devices/lab_pin.sym} 220 -250 0 1 {name=l70 lab=vdd}
T {1 unit} 260 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -50 0 0 {name=MNb0 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -80 0 1 {name=l71 lab=nt}
C {devices/lab_pin.sym} 180 -50 0 0 {name=l72 lab=ibias}
C {devices/lab_pin.sym} 220 -20 0 1 {name=l73 lab=nsb0}
C {devices/lab_pin.sym} 220 -50 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MNSWb0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 1 {name=l75 lab=nsb0}
C {devices/lab_pin.sym} 180 50 0 0 {name=l76 lab=code0on}
C {devices/lab_pin.sym} 220 80 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 220 50 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -350 0 0 {name=MPSWb1 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -320 0 1 {name=l79 lab=psb1}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l80 lab=code1b}
C {devices/lab_pin.sym} 420 -380 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 420 -350 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -250 0 0 {name=MPb1 L=1.5 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -220 0 1 {name=l83 lab=pt}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l84 lab=pbias}
C {devices/lab_pin.sym} 420 -280 0 1 {name=l85 lab=psb1}
C {devices/lab_pin.sym} 420 -250 0 1 {name=l86 lab=vdd}
T {2 units} 460 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=MNb1 L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 1 {name=l87 lab=nt}
C {devices/lab_pin.sym} 380 -50 0 0 {name=l88 lab=ibias}
C {devices/lab_pin.sym} 420 -20 0 1 {name=l89 lab=nsb1}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 50 0 0 {name=MNSWb1 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 20 0 1 {name=l91 lab=nsb1}
C {devices/lab_pin.sym} 380 50 0 0 {name=l92 lab=code1on}
C {devices/lab_pin.sym} 420 80 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 420 50 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -350 0 0 {name=MPSWb2 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -320 0 1 {name=l95 lab=psb2}
C {devices/lab_pin.sym} 580 -350 0 0 {name=l96 lab=code2b}
C {devices/lab_pin.sym} 620 -380 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 620 -350 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MPb2 L=1.5 W=10 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l99 lab=pt}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l100 lab=pbias}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l101 lab=psb2}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l102 lab=vdd}
T {4 units} 660 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -50 0 0 {name=MNb2 L=2 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -80 0 1 {name=l103 lab=nt}
C {devices/lab_pin.sym} 580 -50 0 0 {name=l104 lab=ibias}
C {devices/lab_pin.sym} 620 -20 0 1 {name=l105 lab=nsb2}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 50 0 0 {name=MNSWb2 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 20 0 1 {name=l107 lab=nsb2}
C {devices/lab_pin.sym} 580 50 0 0 {name=l108 lab=code2on}
C {devices/lab_pin.sym} 620 80 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 620 50 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=MPSWb3 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l111 lab=psb3}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l112 lab=code3b}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MPb3 L=1.5 W=10 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l115 lab=pt}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l116 lab=pbias}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l117 lab=psb3}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l118 lab=vdd}
T {8 units} 860 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -50 0 0 {name=MNb3 L=2 W=4 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l119 lab=nt}
C {devices/lab_pin.sym} 780 -50 0 0 {name=l120 lab=ibias}
C {devices/lab_pin.sym} 820 -20 0 1 {name=l121 lab=nsb3}
C {devices/lab_pin.sym} 820 -50 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 50 0 0 {name=MNSWb3 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 20 0 1 {name=l123 lab=nsb3}
C {devices/lab_pin.sym} 780 50 0 0 {name=l124 lab=code3on}
C {devices/lab_pin.sym} 820 80 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 820 50 0 1 {name=l126 lab=vss}
T {current steering} 1100 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MUPO L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -270 0 1 {name=l127 lab=pt}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l128 lab=upb}
C {devices/lab_pin.sym} 1120 -330 0 1 {name=l129 lab=out}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=l130 lab=vdd}
T {W 8u: 60 mV at 322 uA and out = 1.25 V, keeps the source out of triode at 1.71 V} 1160 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MUPD L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l131 lab=pt}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l132 lab=up}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l133 lab=dump}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MDNO L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l135 lab=out}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l136 lab=dn}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l137 lab=nt}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l138 lab=vss}
T {W 4u: about 30 mV at 322 uA} 1160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MDND L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l139 lab=dump}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l140 lab=dnb}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l141 lab=nt}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l142 lab=vss}
T {dump buffer, tails mirrored from the pump bias} 1100 100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MBNT L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 1 {name=l143 lab=bnt}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l144 lab=ibias}
C {devices/lab_pin.sym} 1120 480 0 1 {name=l145 lab=bnts}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l146 lab=vss}
T {2 Iu tail} 1160 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 550 0 0 {name=MBNTSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 520 0 1 {name=l147 lab=bnts}
C {devices/lab_pin.sym} 1080 550 0 0 {name=l148 lab=vdd}
C {devices/lab_pin.sym} 1120 580 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1120 550 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MBN1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 320 0 1 {name=l151 lab=bnd}
C {devices/lab_pin.sym} 1080 350 0 0 {name=l152 lab=out}
C {devices/lab_pin.sym} 1120 380 0 1 {name=l153 lab=bnt}
C {devices/lab_pin.sym} 1120 350 0 1 {name=l154 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 350 0 0 {name=MBN2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 320 0 1 {name=l155 lab=dump}
C {devices/lab_pin.sym} 1280 350 0 0 {name=l156 lab=dump}
C {devices/lab_pin.sym} 1320 380 0 1 {name=l157 lab=bnt}
C {devices/lab_pin.sym} 1320 350 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=MBNL1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 280 0 1 {name=l159 lab=bnd}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l160 lab=bnd}
C {devices/lab_pin.sym} 1120 220 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1120 250 0 1 {name=l162 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 250 0 0 {name=MBNL2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 280 0 1 {name=l163 lab=dump}
C {devices/lab_pin.sym} 1280 250 0 0 {name=l164 lab=bnd}
C {devices/lab_pin.sym} 1320 220 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 1320 250 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MBPT L=1.5 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l167 lab=bpt}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l168 lab=pbias}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l169 lab=bpts}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l170 lab=vdd}
T {2 Iu tail} 1660 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 50 0 0 {name=MBPTSW L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l171 lab=bpts}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l172 lab=vss}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=MBP1 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l175 lab=bpd}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l176 lab=out}
C {devices/lab_pin.sym} 1620 220 0 1 {name=l177 lab=bpt}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 250 0 0 {name=MBP2 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l179 lab=dump}
C {devices/lab_pin.sym} 1780 250 0 0 {name=l180 lab=dump}
C {devices/lab_pin.sym} 1820 220 0 1 {name=l181 lab=bpt}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l182 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MBPL1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l183 lab=bpd}
C {devices/lab_pin.sym} 1580 350 0 0 {name=l184 lab=bpd}
C {devices/lab_pin.sym} 1620 380 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l186 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=MBPL2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 320 0 1 {name=l187 lab=dump}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l188 lab=bpd}
C {devices/lab_pin.sym} 1820 380 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1820 350 0 1 {name=l190 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CDUMP model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 270 0 1 {name=l191 lab=dump}
C {devices/lab_pin.sym} 2000 330 0 1 {name=l192 lab=vss}
T {0.8 pF holds the dump node through a pump pulse} 2040 290 0 0 0.2 0.2 {}
T {replica branch and trim amplifier} -300 700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MRPSW L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 830 0 1 {name=l193 lab=rps}
C {devices/lab_pin.sym} -20 800 0 0 {name=l194 lab=vss}
C {devices/lab_pin.sym} 20 770 0 1 {name=l195 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MRP L=1.5 W=10 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 1 {name=l197 lab=rpt}
C {devices/lab_pin.sym} -20 900 0 0 {name=l198 lab=pbias}
C {devices/lab_pin.sym} 20 870 0 1 {name=l199 lab=rps}
C {devices/lab_pin.sym} 20 900 0 1 {name=l200 lab=vdd}
T {two units, as the reference} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MRPON L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l201 lab=rpt}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l202 lab=vss}
C {devices/lab_pin.sym} 20 970 0 1 {name=l203 lab=rep}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l204 lab=vdd}
T {on-switch scaled to 2 of 16 units} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MRNON L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l205 lab=rep}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l206 lab=vdd}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l207 lab=rnt}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MRN L=2 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l209 lab=rnt}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l210 lab=ibias}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l211 lab=rns}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MRNSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l213 lab=rns}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=CREP model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 1 {name=l217 lab=rep}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l218 lab=vss}
T {1 pF: dominant pole of the trim loop} 240 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1250 0 0 {name=MTNT L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1220 0 1 {name=l219 lab=tnt}
C {devices/lab_pin.sym} 380 1250 0 0 {name=l220 lab=ibias}
C {devices/lab_pin.sym} 420 1280 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 420 1250 0 1 {name=l222 lab=vss}
T {3.5 uA: low trim gain keeps the loop stable} 460 1230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1150 0 0 {name=MTN1 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1120 0 1 {name=l223 lab=tnd}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l224 lab=rep}
C {devices/lab_pin.sym} 420 1180 0 1 {name=l225 lab=tnt}
C {devices/lab_pin.sym} 420 1150 0 1 {name=l226 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=MTN2 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1120 0 1 {name=l227 lab=pbias}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l228 lab=out}
C {devices/lab_pin.sym} 620 1180 0 1 {name=l229 lab=tnt}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1050 0 0 {name=MTNL1 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1080 0 1 {name=l231 lab=tnd}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l232 lab=tnd}
C {devices/lab_pin.sym} 420 1020 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 420 1050 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1050 0 0 {name=MTNL2 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l235 lab=pbias}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l236 lab=tnd}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l238 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 850 0 0 {name=MTPT L=1.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 880 0 1 {name=l239 lab=tpt}
C {devices/lab_pin.sym} 780 850 0 0 {name=l240 lab=pbias}
C {devices/lab_pin.sym} 820 820 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 820 850 0 1 {name=l242 lab=vdd}
T {3.5 uA tail} 860 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 950 0 0 {name=MTP1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 980 0 1 {name=l243 lab=tpd}
C {devices/lab_pin.sym} 780 950 0 0 {name=l244 lab=rep}
C {devices/lab_pin.sym} 820 920 0 1 {name=l245 lab=tpt}
C {devices/lab_pin.sym} 820 950 0 1 {name=l246 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 950 0 0 {name=MTP2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l247 lab=pbias}
C {devices/lab_pin.sym} 980 950 0 0 {name=l248 lab=out}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l249 lab=tpt}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 1050 0 0 {name=MTPL1 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1020 0 1 {name=l251 lab=tpd}
C {devices/lab_pin.sym} 780 1050 0 0 {name=l252 lab=tpd}
C {devices/lab_pin.sym} 820 1080 0 1 {name=l253 lab=vss}
C {devices/lab_pin.sym} 820 1050 0 1 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1050 0 0 {name=MTPL2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1020 0 1 {name=l255 lab=pbias}
C {devices/lab_pin.sym} 980 1050 0 0 {name=l256 lab=tpd}
C {devices/lab_pin.sym} 1020 1080 0 1 {name=l257 lab=vss}
C {devices/lab_pin.sym} 1020 1050 0 1 {name=l258 lab=vss}
C {devices/capa.sym} 1500 -300 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 -330 0 1 {name=l259 lab=out}
C {devices/lab_pin.sym} 1500 -270 0 1 {name=l260 lab=vss}
T {output route to the filter} 1540 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 -300 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 -330 0 1 {name=l261 lab=pt}
C {devices/lab_pin.sym} 1600 -270 0 1 {name=l262 lab=vss}
T {source rail of the steering pfets} 1640 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 -300 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 -330 0 1 {name=l263 lab=nt}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l264 lab=vss}
T {source rail of the steering nfets} 1740 -310 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 -300 0 0 {name=Cw4 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1800 -330 0 1 {name=l265 lab=dump}
C {devices/lab_pin.sym} 1800 -270 0 1 {name=l266 lab=vss}
T {dump route to the buffer} 1840 -310 0 0 0.2 0.2 {}
