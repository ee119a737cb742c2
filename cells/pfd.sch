v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -600 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -600 -770 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -600 -740 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -600 -710 0 0 {name=p4 lab=fb}
C {devices/opin.sym} -600 -680 0 0 {name=p5 lab=up}
C {devices/opin.sym} -600 -650 0 0 {name=p6 lab=upb}
C {devices/opin.sym} -600 -620 0 0 {name=p7 lab=dn}
C {devices/opin.sym} -600 -590 0 0 {name=p8 lab=dnb}
C {devices/ipin.sym} -600 -560 0 0 {name=p9 lab=en}
T {phase detector} -300 -560 0 0 0.4 0.4 {}
C {sky130_stdcells/dfrtp_1.sym} -200 -400 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -290 -420 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -290 -400 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -290 -380 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} -110 -420 0 1 {name=l4 lab=qu}
C {sky130_stdcells/dfrtp_1.sym} -200 -200 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -290 -220 0 0 {name=l5 lab=fb}
C {devices/lab_pin.sym} -290 -200 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -290 -180 0 0 {name=l7 lab=rstb}
C {devices/lab_pin.sym} -110 -220 0 1 {name=l8 lab=qd}
T {Q only: the drivers make both phases from it, so Q_N is not used} -300 -120 0 0 0.2 0.2 {}
T {reset path} -300 0 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} -200 100 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 80 0 0 {name=l9 lab=qu}
C {devices/lab_pin.sym} -260 120 0 0 {name=l10 lab=qd}
C {devices/lab_pin.sym} -140 100 0 1 {name=l11 lab=bothb}
C {sky130_stdcells/inv_1.sym} 0 100 0 0 {name=xdel1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 100 0 0 {name=l12 lab=bothb}
C {devices/lab_pin.sym} 40 100 0 1 {name=l13 lab=del1}
C {sky130_stdcells/inv_1.sym} 150 100 0 0 {name=xdel2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 100 0 0 {name=l14 lab=del1}
C {devices/lab_pin.sym} 190 100 0 1 {name=l15 lab=del2}
T {with the NAND and the AND, 210 ps at tt, so both pump switches settle fully on} 90 140 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 330 120 0 0 {name=xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 270 100 0 0 {name=l16 lab=del2}
C {devices/lab_pin.sym} 270 140 0 0 {name=l17 lab=en}
C {devices/lab_pin.sym} 390 120 0 1 {name=l18 lab=rstb}
C {devices/capa.sym} 560 120 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 90 0 1 {name=l19 lab=rstb}
C {devices/lab_pin.sym} 560 150 0 1 {name=l20 lab=vss}
T {reset line to both flops} 600 110 0 0 0.2 0.2 {}
T {pump drivers} 1000 -1000 0 0 0.4 0.4 {}
T {Both phases come from Q: an inverter against a transmission gate, each pair held together by a weak latch,} 1000 -960 0 0 0.2 0.2 {}
T {then two matched inverter stages. up and upb gate the pump's nfet pair, dn and dnb its pfet pair.} 1000 -940 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 1000 -700 0 0 {name=xbufu VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 -700 0 0 {name=l21 lab=qu}
C {devices/lab_pin.sym} 1040 -700 0 1 {name=l22 lab=su}
T {keeps the flip-flop's Q and the reset NAND free of the driver load} 940 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -750 0 0 {name=MPIU L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -780 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1180 -750 0 0 {name=l24 lab=su}
C {devices/lab_pin.sym} 1220 -720 0 1 {name=l25 lab=nau}
C {devices/lab_pin.sym} 1220 -750 0 1 {name=l26 lab=vdd}
T {inverting phase, sized against the gate's delay at tt} 1260 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -650 0 0 {name=MNIU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -680 0 1 {name=l27 lab=nau}
C {devices/lab_pin.sym} 1180 -650 0 0 {name=l28 lab=su}
C {devices/lab_pin.sym} 1220 -620 0 1 {name=l29 lab=vss}
C {devices/lab_pin.sym} 1220 -650 0 1 {name=l30 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -500 0 0 {name=MNTU L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -530 0 1 {name=l31 lab=nbu}
C {devices/lab_pin.sym} 1180 -500 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 1220 -470 0 1 {name=l33 lab=su}
C {devices/lab_pin.sym} 1220 -500 0 1 {name=l34 lab=vss}
T {transmission gate, always on: the non-inverting phase} 1260 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -400 0 0 {name=MPTU L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l35 lab=su}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l37 lab=nbu}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -750 0 0 {name=MPLAU L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -780 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1580 -750 0 0 {name=l40 lab=nau}
C {devices/lab_pin.sym} 1620 -720 0 1 {name=l41 lab=nbu}
C {devices/lab_pin.sym} 1620 -750 0 1 {name=l42 lab=vdd}
T {weak latch: pulls the two phases across together} 1660 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -650 0 0 {name=MNLAU L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -680 0 1 {name=l43 lab=nbu}
C {devices/lab_pin.sym} 1580 -650 0 0 {name=l44 lab=nau}
C {devices/lab_pin.sym} 1620 -620 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1620 -650 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -500 0 0 {name=MPLBU L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -530 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1580 -500 0 0 {name=l48 lab=nbu}
C {devices/lab_pin.sym} 1620 -470 0 1 {name=l49 lab=nau}
C {devices/lab_pin.sym} 1620 -500 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=MNLBU L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -430 0 1 {name=l51 lab=nau}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l52 lab=nbu}
C {devices/lab_pin.sym} 1620 -370 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1620 -400 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -750 0 0 {name=MPMAU L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -780 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1980 -750 0 0 {name=l56 lab=nau}
C {devices/lab_pin.sym} 2020 -720 0 1 {name=l57 lab=mau}
C {devices/lab_pin.sym} 2020 -750 0 1 {name=l58 lab=vdd}
T {middle stage, equal on both phases; restores the edges that the gate slows} 2060 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -650 0 0 {name=MNMAU L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -680 0 1 {name=l59 lab=mau}
C {devices/lab_pin.sym} 1980 -650 0 0 {name=l60 lab=nau}
C {devices/lab_pin.sym} 2020 -620 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 2020 -650 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -500 0 0 {name=MPMBU L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -530 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1980 -500 0 0 {name=l64 lab=nbu}
C {devices/lab_pin.sym} 2020 -470 0 1 {name=l65 lab=mbu}
C {devices/lab_pin.sym} 2020 -500 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MNMBU L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l67 lab=mbu}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l68 lab=nbu}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l69 lab=vss}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -750 0 0 {name=MPLCU L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -780 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 2380 -750 0 0 {name=l72 lab=mau}
C {devices/lab_pin.sym} 2420 -720 0 1 {name=l73 lab=mbu}
C {devices/lab_pin.sym} 2420 -750 0 1 {name=l74 lab=vdd}
T {second weak latch} 2460 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -650 0 0 {name=MNLCU L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -680 0 1 {name=l75 lab=mbu}
C {devices/lab_pin.sym} 2380 -650 0 0 {name=l76 lab=mau}
C {devices/lab_pin.sym} 2420 -620 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 2420 -650 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -500 0 0 {name=MPLDU L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -530 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 2380 -500 0 0 {name=l80 lab=mbu}
C {devices/lab_pin.sym} 2420 -470 0 1 {name=l81 lab=mau}
C {devices/lab_pin.sym} 2420 -500 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -400 0 0 {name=MNLDU L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -430 0 1 {name=l83 lab=mau}
C {devices/lab_pin.sym} 2380 -400 0 0 {name=l84 lab=mbu}
C {devices/lab_pin.sym} 2420 -370 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 2420 -400 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -750 0 0 {name=MPFU L=0.15 W=4.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -780 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2780 -750 0 0 {name=l88 lab=mbu}
C {devices/lab_pin.sym} 2820 -720 0 1 {name=l89 lab=up}
C {devices/lab_pin.sym} 2820 -750 0 1 {name=l90 lab=vdd}
T {final, drives one steering gate and its route; Wp/Wn 4.3/1.8 for the nfet gates: up and upb within 5 ps at tt, slow and fast} 2860 -770 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -650 0 0 {name=MNFU L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -680 0 1 {name=l91 lab=up}
C {devices/lab_pin.sym} 2780 -650 0 0 {name=l92 lab=mbu}
C {devices/lab_pin.sym} 2820 -620 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 2820 -650 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -500 0 0 {name=MPGU L=0.15 W=4.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -530 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2780 -500 0 0 {name=l96 lab=mau}
C {devices/lab_pin.sym} 2820 -470 0 1 {name=l97 lab=upb}
C {devices/lab_pin.sym} 2820 -500 0 1 {name=l98 lab=vdd}
T {final of the other phase, same size and load} 2860 -520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -400 0 0 {name=MNGU L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -430 0 1 {name=l99 lab=upb}
C {devices/lab_pin.sym} 2780 -400 0 0 {name=l100 lab=mau}
C {devices/lab_pin.sym} 2820 -370 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 2820 -400 0 1 {name=l102 lab=vss}
C {devices/capa.sym} 3200 -700 0 0 {name=Cwnau m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3200 -730 0 1 {name=l103 lab=nau}
C {devices/lab_pin.sym} 3200 -670 0 1 {name=l104 lab=vss}
C {devices/capa.sym} 3300 -700 0 0 {name=Cwnbu m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3300 -730 0 1 {name=l105 lab=nbu}
C {devices/lab_pin.sym} 3300 -670 0 1 {name=l106 lab=vss}
C {devices/capa.sym} 3400 -700 0 0 {name=Cwmau m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3400 -730 0 1 {name=l107 lab=mau}
C {devices/lab_pin.sym} 3400 -670 0 1 {name=l108 lab=vss}
C {devices/capa.sym} 3500 -700 0 0 {name=Cwmbu m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3500 -730 0 1 {name=l109 lab=mbu}
C {devices/lab_pin.sym} 3500 -670 0 1 {name=l110 lab=vss}
T {local wiring inside the driver, equal on both phases} 3200 -630 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_4.sym} 1000 100 0 0 {name=xbufd VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 960 100 0 0 {name=l111 lab=qd}
C {devices/lab_pin.sym} 1040 100 0 1 {name=l112 lab=sd}
T {keeps the flip-flop's Q and the reset NAND free of the driver load} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 50 0 0 {name=MPID L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l114 lab=sd}
C {devices/lab_pin.sym} 1220 80 0 1 {name=l115 lab=nad}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l116 lab=vdd}
T {inverting phase, sized against the gate's delay at tt} 1260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=MNID L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l117 lab=nad}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l118 lab=sd}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MNTD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 1 {name=l121 lab=nbd}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l123 lab=sd}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l124 lab=vss}
T {transmission gate, always on: the non-inverting phase} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MPTD L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l125 lab=sd}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l127 lab=nbd}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 50 0 0 {name=MPLAD L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 20 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l130 lab=nad}
C {devices/lab_pin.sym} 1620 80 0 1 {name=l131 lab=nbd}
C {devices/lab_pin.sym} 1620 50 0 1 {name=l132 lab=vdd}
T {weak latch: pulls the two phases across together} 1660 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=MNLAD L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 1 {name=l133 lab=nbd}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l134 lab=nad}
C {devices/lab_pin.sym} 1620 180 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 1620 150 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MPLBD L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l138 lab=nbd}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l139 lab=nad}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNLBD L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 1 {name=l141 lab=nad}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l142 lab=nbd}
C {devices/lab_pin.sym} 1620 430 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1620 400 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 50 0 0 {name=MPMAD L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 20 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 1980 50 0 0 {name=l146 lab=nad}
C {devices/lab_pin.sym} 2020 80 0 1 {name=l147 lab=mad}
C {devices/lab_pin.sym} 2020 50 0 1 {name=l148 lab=vdd}
T {middle stage, equal on both phases; restores the edges that the gate slows} 2060 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 150 0 0 {name=MNMAD L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 1 {name=l149 lab=mad}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l150 lab=nad}
C {devices/lab_pin.sym} 2020 180 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2020 150 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MPMBD L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l154 lab=nbd}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l155 lab=mbd}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNMBD L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 370 0 1 {name=l157 lab=mbd}
C {devices/lab_pin.sym} 1980 400 0 0 {name=l158 lab=nbd}
C {devices/lab_pin.sym} 2020 430 0 1 {name=l159 lab=vss}
C {devices/lab_pin.sym} 2020 400 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 50 0 0 {name=MPLCD L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 20 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 2380 50 0 0 {name=l162 lab=mad}
C {devices/lab_pin.sym} 2420 80 0 1 {name=l163 lab=mbd}
C {devices/lab_pin.sym} 2420 50 0 1 {name=l164 lab=vdd}
T {second weak latch} 2460 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=MNLCD L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l165 lab=mbd}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l166 lab=mad}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 300 0 0 {name=MPLDD L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l170 lab=mbd}
C {devices/lab_pin.sym} 2420 330 0 1 {name=l171 lab=mad}
C {devices/lab_pin.sym} 2420 300 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 400 0 0 {name=MNLDD L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 370 0 1 {name=l173 lab=mad}
C {devices/lab_pin.sym} 2380 400 0 0 {name=l174 lab=mbd}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 2420 400 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 50 0 0 {name=MPFD L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 20 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 2780 50 0 0 {name=l178 lab=mbd}
C {devices/lab_pin.sym} 2820 80 0 1 {name=l179 lab=dn}
C {devices/lab_pin.sym} 2820 50 0 1 {name=l180 lab=vdd}
T {final, drives one steering gate and its route; Wp/Wn 6/2.2 for the larger pfet gates: dn and dnb within 5 ps at tt, slow and fast} 2860 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 150 0 0 {name=MNFD L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 120 0 1 {name=l181 lab=dn}
C {devices/lab_pin.sym} 2780 150 0 0 {name=l182 lab=mbd}
C {devices/lab_pin.sym} 2820 180 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2820 150 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 300 0 0 {name=MPGD L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l186 lab=mad}
C {devices/lab_pin.sym} 2820 330 0 1 {name=l187 lab=dnb}
C {devices/lab_pin.sym} 2820 300 0 1 {name=l188 lab=vdd}
T {final of the other phase, same size and load} 2860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MNGD L=0.15 W=2.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l189 lab=dnb}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l190 lab=mad}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l192 lab=vss}
C {devices/capa.sym} 3200 100 0 0 {name=Cwnad m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3200 70 0 1 {name=l193 lab=nad}
C {devices/lab_pin.sym} 3200 130 0 1 {name=l194 lab=vss}
C {devices/capa.sym} 3300 100 0 0 {name=Cwnbd m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3300 70 0 1 {name=l195 lab=nbd}
C {devices/lab_pin.sym} 3300 130 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 3400 100 0 0 {name=Cwmad m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3400 70 0 1 {name=l197 lab=mad}
C {devices/lab_pin.sym} 3400 130 0 1 {name=l198 lab=vss}
C {devices/capa.sym} 3500 100 0 0 {name=Cwmbd m=1 value=1f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 3500 70 0 1 {name=l199 lab=mbd}
C {devices/lab_pin.sym} 3500 130 0 1 {name=l200 lab=vss}
T {local wiring inside the driver, equal on both phases} 3200 170 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -400 0 0 {name=Cw1 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l201 lab=up}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l202 lab=vss}
T {route to the pump, about 40 um} 540 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 -400 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l203 lab=upb}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 740 -400 0 0 {name=Cw3 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l205 lab=dn}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l206 lab=vss}
C {devices/capa.sym} 860 -400 0 0 {name=Cw4 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l207 lab=dnb}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l208 lab=vss}
