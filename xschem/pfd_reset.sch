v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {opin.sym} -400 80 0 0 {name=p3 lab=rst_b}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MAna L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=both_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=MAs}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {0.84, twice minimum: the series pair falls as
fast as one pull-up rises} 40 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MAnb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=MAs}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {0.84, twice minimum: the series pair falls as
fast as one pull-up rises} 40 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MApa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=up}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=both_b}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {0.84: light load on up and dn, which also drive
the window} 40 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MApb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=both_b}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vdd}
T {0.84: light load on up and dn, which also drive
the window} 40 416 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MD1n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 320 0 0 0 {name=l18 lab=both_b}
C {lab_pin.sym} 360 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l20 lab=vss}
T {0.42/0.5: long, its slow edge sets the reset
pulse, 396 to 709 ps against the 150 ps floor} 380 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 160 0 0 {name=MD1p L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 320 160 0 0 {name=l22 lab=both_b}
C {lab_pin.sym} 360 190 0 0 {name=l23 lab=d1}
C {lab_pin.sym} 360 160 0 0 {name=l24 lab=vdd}
T {0.84/0.5: long, its slow edge sets the reset
pulse, 396 to 709 ps against the 150 ps floor} 380 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MD2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l25 lab=rst_b}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=d1}
C {lab_pin.sym} 700 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l28 lab=vss}
T {0.84: drives the reset pins of both PFD flops} 720 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 160 0 0 {name=MD2p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 660 160 0 0 {name=l30 lab=d1}
C {lab_pin.sym} 700 190 0 0 {name=l31 lab=rst_b}
C {lab_pin.sym} 700 160 0 0 {name=l32 lab=vdd}
T {1.68: twice MD2n for an even reset edge into
both flops} 720 96 0 0 0.2 0.2 {}
