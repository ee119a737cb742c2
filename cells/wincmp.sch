v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -900 -570 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -900 -540 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -900 -510 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -900 -480 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} -900 -450 0 0 {name=p5 lab=en}
C {devices/opin.sym} -900 -420 0 0 {name=p6 lab=above}
C {devices/opin.sym} -900 -390 0 0 {name=p7 lab=below}
T {Enable and bias} -700 -800 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 -600 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -620 -600 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -580 -570 0 1 {name=l3 lab=en_b}
C {devices/lab_pin.sym} -580 -600 0 1 {name=l4 lab=vdd}
T {W 0.84u: static enable} -540 -650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -600 -450 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -480 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -620 -450 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -580 -420 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 -450 0 1 {name=l8 lab=vss}
T {W 0.42u: minimum} -540 -500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -250 -600 0 0 {name=M3 L=20 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -630 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -270 -600 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} -230 -570 0 1 {name=l11 lab=bias}
C {devices/lab_pin.sym} -230 -600 0 1 {name=l12 lab=vdd}
T {W 1u L 20u: about 1 uA with the gate at vss, off when en is low} -190 -650 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -450 0 0 {name=M4 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -230 -480 0 1 {name=l13 lab=bias}
C {devices/lab_pin.sym} -270 -450 0 0 {name=l14 lab=bias}
C {devices/lab_pin.sym} -230 -420 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -230 -450 0 1 {name=l16 lab=vss}
T {W 2u L 4u: bias diode} -190 -500 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -450 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l17 lab=bias}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l20 lab=vss}
T {pulls the bias to vss when off} 160 -500 0 0 0 0.2 0.2 {}
T {Continuous time: no clock reaches this block, and the logic samples} -700 -760 0 0 0 0.2 0.2 {}
T {above and below on clk_log through its own synchronizer.} -700 -735 0 0 0 0.2 0.2 {}
T {Above: vctrl over ref + 14 mV} -700 -250 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 -100 0 0 {name=M6 L=2.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 -130 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -620 -100 0 0 {name=l22 lab=a_d1}
C {devices/lab_pin.sym} -580 -70 0 1 {name=l23 lab=a_d1}
C {devices/lab_pin.sym} -580 -100 0 1 {name=l24 lab=vdd}
T {W 8u L 2u: lvt for headroom at 1.25 V, area for matching} -540 -150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=M7 L=2.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l26 lab=a_d1}
C {devices/lab_pin.sym} -280 -70 0 1 {name=l27 lab=a_d2}
C {devices/lab_pin.sym} -280 -100 0 1 {name=l28 lab=vdd}
T {same as the diode} -240 -150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 100 0 0 {name=M8 L=1.5 W=6.35 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 70 0 1 {name=l29 lab=a_d1}
C {devices/lab_pin.sym} -620 100 0 0 {name=l30 lab=vctrl}
C {devices/lab_pin.sym} -580 130 0 1 {name=l31 lab=a_tail}
C {devices/lab_pin.sym} -580 100 0 1 {name=l32 lab=vss}
T {2 x 6.35u/1.5u, weak inversion} -540 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=M9 L=1.5 W=6.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 1 {name=l33 lab=a_d2}
C {devices/lab_pin.sym} -320 100 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} -280 130 0 1 {name=l35 lab=a_tail}
C {devices/lab_pin.sym} -280 100 0 1 {name=l36 lab=vss}
T {3 x 6u/1.5u: width ratio 1.42 gives 14 mV at 27 C} -240 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 280 0 0 {name=M10 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 250 0 1 {name=l37 lab=a_tail}
C {devices/lab_pin.sym} -470 280 0 0 {name=l38 lab=bias}
C {devices/lab_pin.sym} -430 310 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -430 280 0 1 {name=l40 lab=vss}
T {tail, 1:1 with the bias diode} -390 230 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M11 L=0.5 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l42 lab=a_d2}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l43 lab=a_y}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l44 lab=vdd}
T {W 4u L 0.5u: twice the load's W/L, so it trips at balance} 60 -150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M12 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l45 lab=a_y}
C {devices/lab_pin.sym} -20 100 0 0 {name=l46 lab=bias}
C {devices/lab_pin.sym} 20 130 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l48 lab=vss}
T {same as the tail} 60 50 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l50 lab=en}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l51 lab=a_d2}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l52 lab=vdd}
T {turns the gain stage off} 360 -150 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 70 0 1 {name=l53 lab=a_y}
C {devices/lab_pin.sym} 280 100 0 0 {name=l54 lab=en_b}
C {devices/lab_pin.sym} 320 130 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 100 0 1 {name=l56 lab=vss}
T {holds y low when off} 360 50 0 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 650 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 590 -20 0 0 {name=l57 lab=a_y}
C {devices/lab_pin.sym} 590 20 0 0 {name=l58 lab=en_b}
C {devices/lab_pin.sym} 710 0 0 1 {name=l59 lab=above}
T {Below: vctrl under ref - 14 mV} -700 450 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -600 600 0 0 {name=M16 L=2.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 570 0 1 {name=l60 lab=vdd}
C {devices/lab_pin.sym} -620 600 0 0 {name=l61 lab=b_d1}
C {devices/lab_pin.sym} -580 630 0 1 {name=l62 lab=b_d1}
C {devices/lab_pin.sym} -580 600 0 1 {name=l63 lab=vdd}
T {as in the upper comparator} -540 550 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 600 0 0 {name=M17 L=2.0 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 570 0 1 {name=l64 lab=vdd}
C {devices/lab_pin.sym} -320 600 0 0 {name=l65 lab=b_d1}
C {devices/lab_pin.sym} -280 630 0 1 {name=l66 lab=b_d2}
C {devices/lab_pin.sym} -280 600 0 1 {name=l67 lab=vdd}
T {as in the upper comparator} -240 550 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 800 0 0 {name=M18 L=1.5 W=6.35 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -580 770 0 1 {name=l68 lab=b_d1}
C {devices/lab_pin.sym} -620 800 0 0 {name=l69 lab=ref}
C {devices/lab_pin.sym} -580 830 0 1 {name=l70 lab=b_tail}
C {devices/lab_pin.sym} -580 800 0 1 {name=l71 lab=vss}
T {as in the upper comparator} -540 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 800 0 0 {name=M19 L=1.5 W=6.0 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} -280 770 0 1 {name=l72 lab=b_d2}
C {devices/lab_pin.sym} -320 800 0 0 {name=l73 lab=vctrl}
C {devices/lab_pin.sym} -280 830 0 1 {name=l74 lab=b_tail}
C {devices/lab_pin.sym} -280 800 0 1 {name=l75 lab=vss}
T {as in the upper comparator} -240 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -450 980 0 0 {name=M20 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -430 950 0 1 {name=l76 lab=b_tail}
C {devices/lab_pin.sym} -470 980 0 0 {name=l77 lab=bias}
C {devices/lab_pin.sym} -430 1010 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} -430 980 0 1 {name=l79 lab=vss}
T {as in the upper comparator} -390 930 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=M21 L=0.5 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l81 lab=b_d2}
C {devices/lab_pin.sym} 20 630 0 1 {name=l82 lab=b_y}
C {devices/lab_pin.sym} 20 600 0 1 {name=l83 lab=vdd}
T {as in the upper comparator} 60 550 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M22 L=4 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l84 lab=b_y}
C {devices/lab_pin.sym} -20 800 0 0 {name=l85 lab=bias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 20 800 0 1 {name=l87 lab=vss}
T {as in the upper comparator} 60 750 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l89 lab=en}
C {devices/lab_pin.sym} 320 630 0 1 {name=l90 lab=b_d2}
C {devices/lab_pin.sym} 320 600 0 1 {name=l91 lab=vdd}
T {as in the upper comparator} 360 550 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l92 lab=b_y}
C {devices/lab_pin.sym} 280 800 0 0 {name=l93 lab=en_b}
C {devices/lab_pin.sym} 320 830 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 320 800 0 1 {name=l95 lab=vss}
T {as in the upper comparator} 360 750 0 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 650 700 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 590 680 0 0 {name=l96 lab=b_y}
C {devices/lab_pin.sym} 590 720 0 0 {name=l97 lab=en_b}
C {devices/lab_pin.sym} 710 700 0 1 {name=l98 lab=below}
T {Wire estimates} 1000 -800 0 0 0 0.3 0.3 {}
C {devices/capa.sym} 1100 -600 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 1100 -630 0 1 {name=l99 lab=ref}
C {devices/lab_pin.sym} 1100 -570 0 1 {name=l100 lab=vss}
T {ref: run from the DAC} 1140 -620 0 0 0 0.2 0.2 {}
