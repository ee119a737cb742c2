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
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=M3 L=0.5 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} -180 -270 0 1 {name=l3 lab=ibias}
C {devices/lab_pin.sym} -180 -300 0 1 {name=l4 lab=vdd}
T {W 10u L 0.5u: gate small enough for the tail to settle about 30 ns after en} -140 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=M4 L=0.5 W=10 nf=2 mult=70 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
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
C {devices/lab_pin.sym} -180 370 0 1 {name=l21 lab=vsp}
C {devices/lab_pin.sym} -220 400 0 0 {name=l22 lab=vctrl}
C {devices/lab_pin.sym} -180 430 0 1 {name=l23 lab=vsp}
C {devices/lab_pin.sym} -180 400 0 1 {name=l24 lab=vss}
T {W 44u L 0.5u: 2.9 to 4 unit steps over 0.45 to 1.25 V behind the coupling caps, Kvco near 200 MHz/V} -140 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M7 L=0.5 W=44 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l25 lab=vsn}
C {devices/lab_pin.sym} 280 400 0 0 {name=l26 lab=vctrl}
C {devices/lab_pin.sym} 320 430 0 1 {name=l27 lab=vsn}
C {devices/lab_pin.sym} 320 400 0 1 {name=l28 lab=vss}
T {matches M6} 360 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 650 0 0 {name=C1 model=cap_mim_m3_1 W=8.4 L=8.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 620 0 1 {name=l29 lab=p}
C {devices/lab_pin.sym} -200 680 0 1 {name=l30 lab=n}
T {fixed tank capacitance, 8.4u square: centres the bands between the slow top and the fast bottom on the extracted bank} -160 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 650 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 300 620 0 1 {name=l31 lab=p}
C {devices/lab_pin.sym} 300 680 0 1 {name=l32 lab=vss}
T {wire estimate: tank route to coil and bank} 340 630 0 0 0.2 0.2 {}
C {devices/capa.sym} 550 650 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 550 620 0 1 {name=l33 lab=n}
C {devices/lab_pin.sym} 550 680 0 1 {name=l34 lab=vss}
T {wire estimate: tank route to coil and bank} 590 630 0 0 0.2 0.2 {}
T {varactor channel bias: AC-coupled, step held by a threshold-tracking source} -600 820 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 950 0 0 {name=CM1 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 920 0 1 {name=lCM1p lab=p}
C {devices/lab_pin.sym} -200 980 0 1 {name=lCM1m lab=vsp}
T {22.4u square, 1.0 pF: five times the varactor's largest capacitance} -160 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 950 0 0 {name=CM2 model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 920 0 1 {name=lCM2p lab=n}
C {devices/lab_pin.sym} 300 980 0 1 {name=lCM2m lab=vsn}
T {matches CM1} 340 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -200 1150 0 0 {name=RB1 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 1120 0 1 {name=lRB1p lab=vsp}
C {devices/lab_pin.sym} -200 1180 0 1 {name=lRB1m lab=vb}
C {devices/lab_pin.sym} -220 1150 0 0 {name=lRB1b lab=vss}
T {L 30u, about 7 kohm: Rb (Cm + Cv) about 9 ns, under 3 % of the tank's loss} -160 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1150 0 0 {name=RB2 W=1.41 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1120 0 1 {name=lRB2p lab=vsn}
C {devices/lab_pin.sym} 300 1180 0 1 {name=lRB2m lab=vb}
C {devices/lab_pin.sym} 280 1150 0 0 {name=lRB2b lab=vss}
T {matches RB1} 340 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 550 950 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 550 920 0 1 {name=lCw3p lab=vsp}
C {devices/lab_pin.sym} 550 980 0 1 {name=lCw3m lab=vss}
T {wire estimate: coupling cap to varactor} 590 930 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 950 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 750 920 0 1 {name=lCw4p lab=vsn}
C {devices/lab_pin.sym} 750 980 0 1 {name=lCw4m lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 1400 0 0 {name=MR1 L=0.5 W=320 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1370 0 1 {name=lMR1d lab=vdd}
C {devices/lab_pin.sym} -220 1400 0 0 {name=lMR1g lab=v0}
C {devices/lab_pin.sym} -180 1430 0 1 {name=lMR1s lab=x1}
C {devices/lab_pin.sym} -180 1400 0 1 {name=lMR1b lab=vss}
T {W 320u L 0.5u near 0.5 uA: deep weak inversion, so its Vgs falls about 1 mV/K} -140 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1400 0 0 {name=RL1 W=0.35 L=240 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1370 0 1 {name=lRL1p lab=x1}
C {devices/lab_pin.sym} 300 1430 0 1 {name=lRL1m lab=vss}
C {devices/lab_pin.sym} 280 1400 0 0 {name=lRL1b lab=vss}
T {about 1.6 Mohm: sets the current of MR1} 340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -200 1650 0 0 {name=MR2 L=0.5 W=640 nf=64 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 1620 0 1 {name=lMR2d lab=vdd}
C {devices/lab_pin.sym} -220 1650 0 0 {name=lMR2g lab=x1}
C {devices/lab_pin.sym} -180 1680 0 1 {name=lMR2s lab=vb}
C {devices/lab_pin.sym} -180 1650 0 1 {name=lMR2b lab=vss}
T {W 640u L 0.5u near 55 uA: weak inversion for the slope of vb; drives vb and sinks the coupling caps' charge at wake} -140 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1650 0 0 {name=RL2 W=1.41 L=21 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1620 0 1 {name=lRL2p lab=vb}
C {devices/lab_pin.sym} 300 1680 0 1 {name=lRL2m lab=vss}
C {devices/lab_pin.sym} 280 1650 0 0 {name=lRL2b lab=vss}
T {about 5 kohm} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 1650 0 0 {name=CB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 1620 0 1 {name=lCBp lab=vb}
C {devices/lab_pin.sym} 550 1680 0 1 {name=lCBm lab=vss}
T {0.8 pF: holds vb against the tank's common-mode ripple} 590 1630 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 1650 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 750 1620 0 1 {name=lCw5p lab=vb}
C {devices/lab_pin.sym} 750 1680 0 1 {name=lCw5m lab=vss}
T {wire estimate: vb to both RB} 790 1630 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} -200 1900 0 0 {name=RA W=0.35 L=19.7 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -200 1870 0 1 {name=lRAp lab=vdd}
C {devices/lab_pin.sym} -200 1930 0 1 {name=lRAm lab=v0}
C {devices/lab_pin.sym} -220 1900 0 0 {name=lRAb lab=vss}
T {xhigh_po above high_po: v0 near 0.78 vdd rises with temperature, so vb = v0 - 2 Vgs rises about 1.5 mV/K and holds the tank} -160 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1900 0 0 {name=RC W=0.35 L=520 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1870 0 1 {name=lRCp lab=v0}
C {devices/lab_pin.sym} 300 1930 0 1 {name=lRCm lab=vss}
C {devices/lab_pin.sym} 280 1900 0 0 {name=lRCb lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 1900 0 0 {name=C0 model=cap_mim_m3_1 W=31.6 L=31.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 550 1870 0 1 {name=lC0p lab=v0}
C {devices/lab_pin.sym} 550 1930 0 1 {name=lC0m lab=vss}
T {2 pF: filters supply noise off v0 above about 2 MHz} 590 1880 0 0 0.2 0.2 {}
