v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -600 -740 0 0 {name=p3 lab=vctrl}
C {devices/ipin.sym} -600 -710 0 0 {name=p4 lab=hold}
T {loop filter} -300 -450 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=R1 W=1.41 L=50.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l1 lab=vctrl}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l2 lab=zero}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=vss}
T {12 kohm: 230 ohm/um plus 280 ohm of heads at tt} 40 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -150 0 0 {name=C1 model=cap_mim_m3_1 W=30.5 L=30.5 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l4 lab=zero}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l5 lab=bottom}
T {30 pF: 16 plates of 1.88 pF} 40 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MHOLD L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l6 lab=bottom}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=holdb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l9 lab=vss}
T {W 10u: 90 ohm at tt, under 1 percent of R1, since the bottom plate sits at vss and the gate gets the full supply} 60 -20 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} -200 0 0 0 {name=xhold VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -240 0 0 0 {name=l10 lab=hold}
C {devices/lab_pin.sym} -160 0 0 1 {name=l11 lab=holdb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -150 0 0 {name=C2 model=cap_mim_m3_1 W=27.2 L=27.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -180 0 1 {name=l12 lab=vctrl}
C {devices/lab_pin.sym} 300 -120 0 1 {name=l13 lab=vss}
T {1.5 pF = C1/20} 340 -160 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -150 0 0 {name=Cw1 m=1 value=15f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 500 -180 0 1 {name=l14 lab=vctrl}
C {devices/lab_pin.sym} 500 -120 0 1 {name=l15 lab=vss}
T {vctrl route to the varactors and the dac} 540 -160 0 0 0.2 0.2 {}
