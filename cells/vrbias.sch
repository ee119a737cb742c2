v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -740 0 0 {name=p3 lab=en}
C {devices/opin.sym} -600 -710 0 0 {name=p4 lab=ib_cp}
C {devices/opin.sym} -600 -680 0 0 {name=p5 lab=ib_vco}
C {devices/opin.sym} -600 -650 0 0 {name=p6 lab=ib_div}
C {devices/opin.sym} -600 -620 0 0 {name=p7 lab=ib_bufi}
C {devices/opin.sym} -600 -590 0 0 {name=p8 lab=ib_bufq}
C {sky130_stdcells/inv_1.sym} -400 -900 0 0 {name=xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -440 -900 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -360 -900 0 1 {name=l2 lab=enb}
T {constant-gm core, 25 uA a branch} -300 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -650 0 0 {name=MP1 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -620 0 1 {name=l3 lab=nb}
C {devices/lab_pin.sym} -20 -650 0 0 {name=l4 lab=pb}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l6 lab=vdd}
T {L 2u: low flicker, small length modulation} 60 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -650 0 0 {name=MP2 L=2 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -620 0 1 {name=l7 lab=pb}
C {devices/lab_pin.sym} 180 -650 0 0 {name=l8 lab=pb}
C {devices/lab_pin.sym} 220 -680 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 220 -650 0 1 {name=l10 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -450 0 0 {name=MN1 L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l11 lab=nb}
C {devices/lab_pin.sym} -20 -450 0 0 {name=l12 lab=nb}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -450 0 0 {name=MN2 L=2 W=8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -480 0 1 {name=l15 lab=pb}
C {devices/lab_pin.sym} 180 -450 0 0 {name=l16 lab=nb}
C {devices/lab_pin.sym} 220 -420 0 1 {name=l17 lab=rs}
C {devices/lab_pin.sym} 220 -450 0 1 {name=l18 lab=vss}
T {K = 4} 260 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -350 0 0 {name=RS W=1.41 L=14.87 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -380 0 1 {name=l19 lab=rs}
C {devices/lab_pin.sym} 400 -320 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 380 -350 0 0 {name=l21 lab=vss}
T {sets gm of MN1 to 1/RS} 440 -360 0 0 0.2 0.2 {}
T {start-up} 600 -800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -650 0 0 {name=MS1 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -620 0 1 {name=l22 lab=st}
C {devices/lab_pin.sym} 580 -650 0 0 {name=l23 lab=enb}
C {devices/lab_pin.sym} 620 -680 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 620 -650 0 1 {name=l25 lab=vdd}
T {weak pull-up, under 1 uA} 660 -670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -450 0 0 {name=MS2 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -480 0 1 {name=l26 lab=st}
C {devices/lab_pin.sym} 580 -450 0 0 {name=l27 lab=nb}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l29 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -550 0 0 {name=MS3 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -580 0 1 {name=l30 lab=pb}
C {devices/lab_pin.sym} 780 -550 0 0 {name=l31 lab=st}
C {devices/lab_pin.sym} 820 -520 0 1 {name=l32 lab=vss}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l33 lab=vss}
T {pulls pb down while nb is low} 860 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -650 0 0 {name=MOFFP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -620 0 1 {name=l34 lab=pb}
C {devices/lab_pin.sym} 980 -650 0 0 {name=l35 lab=en}
C {devices/lab_pin.sym} 1020 -680 0 1 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 1020 -650 0 1 {name=l37 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -450 0 0 {name=MOFFN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l38 lab=nb}
C {devices/lab_pin.sym} 980 -450 0 0 {name=l39 lab=enb}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -450 0 0 {name=MOFFS L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l42 lab=st}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l43 lab=enb}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -650 0 0 {name=MOFFG L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l46 lab=og}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l47 lab=en}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l48 lab=vdd}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l49 lab=vdd}
T {corner-stable outputs, 50 uA} -300 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MDIV L=2 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 30 0 1 {name=l54 lab=ib_div}
C {devices/lab_pin.sym} 180 0 0 0 {name=l55 lab=pb}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 220 0 0 1 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MBUFI L=2 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 30 0 1 {name=l58 lab=ib_bufi}
C {devices/lab_pin.sym} 380 0 0 0 {name=l59 lab=pb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MBUFQ L=2 W=16 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 30 0 1 {name=l62 lab=ib_bufq}
C {devices/lab_pin.sym} 580 0 0 0 {name=l63 lab=pb}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 1 {name=l65 lab=vdd}
T {V/R: vdd/4 across R_b for the pump} -300 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 350 0 0 {name=RD0 W=1.41 L=86.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 320 0 1 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 0 380 0 1 {name=l67 lab=d3}
C {devices/lab_pin.sym} -20 350 0 0 {name=l68 lab=vss}
T {20 kohm units} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 450 0 0 {name=RD1 W=1.41 L=86.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 420 0 1 {name=l69 lab=d3}
C {devices/lab_pin.sym} 0 480 0 1 {name=l70 lab=d2}
C {devices/lab_pin.sym} -20 450 0 0 {name=l71 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 550 0 0 {name=RD2 W=1.41 L=86.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 520 0 1 {name=l72 lab=d2}
C {devices/lab_pin.sym} 0 580 0 1 {name=l73 lab=vref}
C {devices/lab_pin.sym} -20 550 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 650 0 0 {name=RD3 W=1.41 L=86.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 620 0 1 {name=l75 lab=vref}
C {devices/lab_pin.sym} 0 680 0 1 {name=l76 lab=d0}
C {devices/lab_pin.sym} -20 650 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MDSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l78 lab=d0}
C {devices/lab_pin.sym} -20 800 0 0 {name=l79 lab=en}
C {devices/lab_pin.sym} 20 830 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l81 lab=vss}
T {W 4u: about 1 percent of the bottom unit} 60 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MAT L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 1 {name=l82 lab=at}
C {devices/lab_pin.sym} 380 300 0 0 {name=l83 lab=pb}
C {devices/lab_pin.sym} 420 270 0 1 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 420 300 0 1 {name=l85 lab=vdd}
T {12 uA tail} 460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MA1 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 430 0 1 {name=l86 lab=ad}
C {devices/lab_pin.sym} 380 400 0 0 {name=l87 lab=vr}
C {devices/lab_pin.sym} 420 370 0 1 {name=l88 lab=at}
C {devices/lab_pin.sym} 420 400 0 1 {name=l89 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MA2 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 430 0 1 {name=l90 lab=og}
C {devices/lab_pin.sym} 580 400 0 0 {name=l91 lab=vref}
C {devices/lab_pin.sym} 620 370 0 1 {name=l92 lab=at}
C {devices/lab_pin.sym} 620 400 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MAL1 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 1 {name=l94 lab=ad}
C {devices/lab_pin.sym} 380 500 0 0 {name=l95 lab=ad}
C {devices/lab_pin.sym} 420 530 0 1 {name=l96 lab=vss}
C {devices/lab_pin.sym} 420 500 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MAL2 L=2 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l98 lab=og}
C {devices/lab_pin.sym} 580 500 0 0 {name=l99 lab=ad}
C {devices/lab_pin.sym} 620 530 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CC model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 1 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 800 430 0 1 {name=l103 lab=og}
T {0.5 pF: dominant pole at og} 840 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MPR L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l104 lab=vr}
C {devices/lab_pin.sym} 980 400 0 0 {name=l105 lab=og}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l107 lab=vdd}
T {28 uA} 1060 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 550 0 0 {name=RB W=1.41 L=68.44 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 520 0 1 {name=l108 lab=vr}
C {devices/lab_pin.sym} 1000 580 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 980 550 0 0 {name=l110 lab=vss}
T {R_b 16.1 kohm: 0.45 V / 28 uA, same width as R1} 1040 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPCP L=2 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l111 lab=ib_cp}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l112 lab=og}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l114 lab=vdd}
T {1:1 copy into the pump diode} 1260 380 0 0 0.2 0.2 {}
T {oscillator reference: Vgs over R, within 6 % from -40 to 125 C} -300 1000 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1150 0 0 {name=RT W=1.41 L=34.5 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1120 0 1 {name=l125 lab=ra}
C {devices/lab_pin.sym} 0 1180 0 1 {name=l126 lab=rn}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l127 lab=vss}
T {about 51 kohm, tc1 -2.5e-3/K} 40 1140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 0 1300 0 0 {name=RN W=1 L=172 model=res_generic_nd spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1270 0 1 {name=l128 lab=rn}
C {devices/lab_pin.sym} 0 1330 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l130 lab=vss}
T {about 21 kohm, tc1 +1.4e-3/K, half the corner spread of xhigh_po: narrows the spread of the current} 40 1290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1150 0 0 {name=MT1 L=8 W=3.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1120 0 1 {name=l131 lab=tb}
C {devices/lab_pin.sym} 180 1150 0 0 {name=l132 lab=ra}
C {devices/lab_pin.sym} 220 1180 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 220 1150 0 1 {name=l134 lab=vss}
T {W 3.6u L 8u near 12 uA: strong inversion, so its Vgs rises with temperature nearly as fast as RT + RN falls} 260 1130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1550 0 0 {name=MT2 L=0.5 W=160 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 1520 0 1 {name=l135 lab=tp}
C {devices/lab_pin.sym} 180 1550 0 0 {name=l136 lab=tb}
C {devices/lab_pin.sym} 220 1580 0 1 {name=l137 lab=ra}
C {devices/lab_pin.sym} 220 1550 0 1 {name=l138 lab=vss}
T {lvt, W 160u L 0.5u: weak inversion, a low Vgs leaves MTP2 its headroom at ss, 1.71 V, -40 C} 260 1530 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1550 0 0 {name=MTP1 L=4 W=16 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1580 0 1 {name=l139 lab=tp}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l140 lab=tp}
C {devices/lab_pin.sym} 620 1520 0 1 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 620 1550 0 1 {name=l142 lab=vdd}
T {lvt, W 128u L 4u: low Vsg in weak inversion for headroom, long for flicker} 660 1530 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1550 0 0 {name=MTP2 L=4 W=16 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1580 0 1 {name=l143 lab=tb}
C {devices/lab_pin.sym} 980 1550 0 0 {name=l144 lab=tp}
C {devices/lab_pin.sym} 1020 1520 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1020 1550 0 1 {name=l146 lab=vdd}
T {matches MTP1} 1060 1530 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1150 0 0 {name=MTOUT L=8 W=3.6 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1120 0 1 {name=l147 lab=ib_vco}
C {devices/lab_pin.sym} 980 1150 0 0 {name=l148 lab=rg}
C {devices/lab_pin.sym} 1020 1180 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1020 1150 0 1 {name=l150 lab=vss}
T {4 units of MT1: 49 uA from the vco pfet diode} 1060 1130 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1150 0 0 {name=RF W=0.35 L=30 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 1120 0 1 {name=l181 lab=ra}
C {devices/lab_pin.sym} 1400 1180 0 1 {name=l182 lab=rg}
C {devices/lab_pin.sym} 1380 1150 0 0 {name=l183 lab=vss}
T {about 200 kohm, no DC current} 1440 1140 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1300 0 0 {name=CFG model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1270 0 1 {name=l184 lab=rg}
C {devices/lab_pin.sym} 1400 1330 0 1 {name=l185 lab=vss}
T {2 pF: with RF, filters the loop's noise off the oscillator above 400 kHz} 1440 1290 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1800 0 0 {name=MTOFFP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1830 0 1 {name=l155 lab=tp}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l156 lab=en}
C {devices/lab_pin.sym} 620 1770 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 620 1800 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1800 0 0 {name=MTOFFN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1770 0 1 {name=l159 lab=tb}
C {devices/lab_pin.sym} 980 1800 0 0 {name=l160 lab=enb}
C {devices/lab_pin.sym} 1020 1830 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1020 1800 0 1 {name=l162 lab=vss}
T {off with en low} 1060 1780 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 2050 0 0 {name=MSU1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 2080 0 1 {name=l163 lab=tb}
C {devices/lab_pin.sym} 180 2050 0 0 {name=l164 lab=ts}
C {devices/lab_pin.sym} 220 2020 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 220 2050 0 1 {name=l166 lab=vdd}
T {start-up: lifts tb while ts is low} 260 2030 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2050 0 0 {name=MSU2 L=10 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 2020 0 1 {name=l167 lab=ts}
C {devices/lab_pin.sym} 580 2050 0 0 {name=l168 lab=nb}
C {devices/lab_pin.sym} 620 2080 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 620 2050 0 1 {name=l170 lab=vss}
T {about 0.25 uA from the core pulls ts low} 660 2030 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2050 0 0 {name=MSU3 L=4 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 2080 0 1 {name=l171 lab=ts}
C {devices/lab_pin.sym} 980 2050 0 0 {name=l172 lab=tp}
C {devices/lab_pin.sym} 1020 2020 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 1020 2050 0 1 {name=l174 lab=vdd}
T {1/8 of MTP1, 1.5 uA: lifts ts to vdd once the loop runs} 1060 2030 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 2050 0 0 {name=MSOFF L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 2080 0 1 {name=l175 lab=ts}
C {devices/lab_pin.sym} 1380 2050 0 0 {name=l176 lab=en}
C {devices/lab_pin.sym} 1420 2020 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1420 2050 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 1550 0 0 {name=CCT model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 1520 0 1 {name=l179 lab=tb}
C {devices/lab_pin.sym} 1400 1580 0 1 {name=l180 lab=vss}
T {1.0 pF: dominant pole at tb, no noise peak near 10 MHz} 1440 1540 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 0 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l115 lab=ib_vco}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l116 lab=vss}
T {bias routes across the die, about 150 um} 1440 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 0 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l117 lab=ib_div}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l118 lab=vss}
C {devices/capa.sym} 1600 0 0 0 {name=Cw3 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1600 -30 0 1 {name=l119 lab=ib_bufi}
C {devices/lab_pin.sym} 1600 30 0 1 {name=l120 lab=vss}
C {devices/capa.sym} 1700 0 0 0 {name=Cw4 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l121 lab=ib_bufq}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l122 lab=vss}
C {devices/capa.sym} 1800 0 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1800 -30 0 1 {name=l123 lab=ib_cp}
C {devices/lab_pin.sym} 1800 30 0 1 {name=l124 lab=vss}
