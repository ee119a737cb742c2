v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -340 0 0 {name=p3 lab=p}
C {devices/iopin.sym} -600 -310 0 0 {name=p4 lab=n}
C {devices/iopin.sym} -600 -280 0 0 {name=p5 lab=ct_tail}
C {devices/ipin.sym} -600 -250 0 0 {name=p6 lab=vctrl}
C {devices/ipin.sym} -600 -220 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -600 -190 0 0 {name=p8 lab=ibias}
T {NMOS cross-coupled LC core, PMOS tail into the coil centre tap} -600 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M3 L=1 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=vdd}
T {W 20u L 1u: long mirror for low flicker, 50 uA in} -140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=1 W=20 nf=4 mult=70 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=ct_tail}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l8 lab=vdd}
T {mult 70: 3.5 mA tail from 50 uA} 360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -220 -100 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} -180 -70 0 1 {name=l11 lab=ibias}
C {devices/lab_pin.sym} -180 -100 0 1 {name=l12 lab=vdd}
T {pulls the mirror gate to vdd when en is low} -140 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 150 0 0 {name=M1 L=0.18 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 120 0 1 {name=l13 lab=p}
C {devices/lab_pin.sym} -220 150 0 0 {name=l14 lab=n}
C {devices/lab_pin.sym} -180 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -180 150 0 1 {name=l16 lab=vss}
T {W 300u L 0.18u: gm/2 over 2.5x the tank loss at slow, code 16} -140 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M2 L=0.18 W=300 nf=60 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l17 lab=n}
C {devices/lab_pin.sym} 280 150 0 0 {name=l18 lab=p}
C {devices/lab_pin.sym} 320 180 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l20 lab=vss}
T {matches M1} 360 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 400 0 0 {name=M6 L=0.5 W=44 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 370 0 1 {name=l21 lab=p}
C {devices/lab_pin.sym} -220 400 0 0 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} -180 430 0 1 {name=l23 lab=p}
C {devices/lab_pin.sym} -180 400 0 1 {name=l24 lab=vss}
T {W 44u L 0.5u: at least 2.5 unit steps over 0.45 to 1.25 V at every corner} -140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M7 L=0.5 W=44 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l25 lab=n}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 lab=vctrl}
C {devices/lab_pin.sym} 320 430 0 1 {name=l27 lab=n}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 lab=vss}
T {matches M6} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 650 0 0 {name=C1 model=cap_mim_m3_1 W=9.92 L=9.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 620 0 1 {name=l29 lab=p}
C {devices/lab_pin.sym} -200 680 0 1 {name=l30 lab=n}
T {fixed tank capacitance: code 0 at 0.45 V near 5.2 GHz at tt} -160 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 650 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 620 0 1 {name=l31 lab=p}
C {devices/lab_pin.sym} 300 680 0 1 {name=l32 lab=vss}
T {wire estimate: tank route to coil and bank} 340 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 550 650 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 550 620 0 1 {name=l33 lab=n}
C {devices/lab_pin.sym} 550 680 0 1 {name=l34 lab=vss}
T {wire estimate: tank route to coil and bank} 590 630 0 0 0.2 0.2 {}
