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
C {sky130_stdcells/dfrbp_1.sym} -200 -400 0 0 {name=xup VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -290 -420 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} -290 -400 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -290 -380 0 0 {name=l3 lab=rstb}
C {devices/lab_pin.sym} -110 -420 0 1 {name=l4 lab=qu}
C {devices/lab_pin.sym} -110 -400 0 1 {name=l5 lab=qub}
C {sky130_stdcells/dfrbp_1.sym} -200 -200 0 0 {name=xdn VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -290 -220 0 0 {name=l6 lab=fb}
C {devices/lab_pin.sym} -290 -200 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -290 -180 0 0 {name=l8 lab=rstb}
C {devices/lab_pin.sym} -110 -220 0 1 {name=l9 lab=qd}
C {devices/lab_pin.sym} -110 -200 0 1 {name=l10 lab=qdb}
T {reset path} -300 0 0 0 0.4 0.4 {}
C {sky130_stdcells/nand2_1.sym} -200 100 0 0 {name=xboth VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 80 0 0 {name=l11 lab=qu}
C {devices/lab_pin.sym} -260 120 0 0 {name=l12 lab=qd}
C {devices/lab_pin.sym} -140 100 0 1 {name=l13 lab=bothb}
C {sky130_stdcells/inv_1.sym} 0 100 0 0 {name=xdel1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 100 0 0 {name=l14 lab=bothb}
C {devices/lab_pin.sym} 40 100 0 1 {name=l15 lab=del1}
C {sky130_stdcells/inv_1.sym} 150 100 0 0 {name=xdel2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 110 100 0 0 {name=l16 lab=del1}
C {devices/lab_pin.sym} 190 100 0 1 {name=l17 lab=del2}
T {with the NAND and the AND, 200 ps at tt (150 to 280 ps over corners), so both pump switches settle fully on} 90 140 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 330 120 0 0 {name=xen VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 270 100 0 0 {name=l18 lab=del2}
C {devices/lab_pin.sym} 270 140 0 0 {name=l19 lab=en}
C {devices/lab_pin.sym} 390 120 0 1 {name=l20 lab=rstb}
C {sky130_stdcells/nand2_1.sym} -200 280 0 0 {name=xdummy VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 260 0 0 {name=l21 lab=qub}
C {devices/lab_pin.sym} -260 300 0 0 {name=l22 lab=qdb}
C {devices/lab_pin.sym} -140 280 0 1 {name=l23 lab=dummy}
T {dummy NAND loads Q_N like Q, so the pairs stay aligned} -260 320 0 0 0.2 0.2 {}
T {pump drivers} 200 -560 0 0 0.4 0.4 {}
C {sky130_stdcells/buf_2.sym} 200 -440 0 0 {name=xupo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -440 0 0 {name=l24 lab=qu}
C {devices/lab_pin.sym} 240 -440 0 1 {name=l25 lab=up}
C {sky130_stdcells/buf_2.sym} 200 -380 0 0 {name=xupbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -380 0 0 {name=l26 lab=qub}
C {devices/lab_pin.sym} 240 -380 0 1 {name=l27 lab=upb}
C {sky130_stdcells/buf_2.sym} 200 -240 0 0 {name=xdno VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -240 0 0 {name=l28 lab=qd}
C {devices/lab_pin.sym} 240 -240 0 1 {name=l29 lab=dn}
C {sky130_stdcells/buf_2.sym} 200 -180 0 0 {name=xdnbo VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -180 0 0 {name=l30 lab=qdb}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l31 lab=dnb}
T {buf_2 on each of the four lines: equal delay into the switch gates} 140 -140 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -400 0 0 {name=Cw1 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l32 lab=up}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l33 lab=vss}
T {route to the pump, about 40 um} 540 -410 0 0 0.2 0.2 {}
C {devices/capa.sym} 620 -400 0 0 {name=Cw2 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l34 lab=upb}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l35 lab=vss}
C {devices/capa.sym} 740 -400 0 0 {name=Cw3 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 740 -430 0 1 {name=l36 lab=dn}
C {devices/lab_pin.sym} 740 -370 0 1 {name=l37 lab=vss}
C {devices/capa.sym} 860 -400 0 0 {name=Cw4 m=1 value=6f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 860 -430 0 1 {name=l38 lab=dnb}
C {devices/lab_pin.sym} 860 -370 0 1 {name=l39 lab=vss}
C {devices/capa.sym} 560 120 0 0 {name=Cw5 m=1 value=3f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 560 90 0 1 {name=l40 lab=rstb}
C {devices/lab_pin.sym} 560 150 0 1 {name=l41 lab=vss}
T {reset line to both flops} 600 110 0 0 0.2 0.2 {}
