v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {ipin.sym} -300 60 0 0 {name=p2 lab=dn}
C {opin.sym} -300 120 0 0 {name=p3 lab=rst_b}
C {iopin.sym} -300 180 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MAna L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=both_b}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=MAs}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=up}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {nand, series} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MAnb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=MAs}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=dn}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
T {nand, series} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MApa L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 740 30 0 0 {name=l10 lab=both_b}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=up}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vdd}
T {nand} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MApb L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=both_b}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vdd}
T {nand} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MD1n L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 1260 30 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=both_b}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vss}
T {reset delay} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MD1p L=0.5 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=d1}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=both_b}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vdd}
T {reset delay} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MD2n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=rst_b}
C {lab_pin.sym} 220 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l27 lab=d1}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
T {drives both resets} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 300 0 0 {name=MD2p L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 480 330 0 0 {name=l30 lab=rst_b}
C {lab_pin.sym} 440 300 0 0 {name=l31 lab=d1}
C {lab_pin.sym} 480 300 0 0 {name=l32 lab=vdd}
T {drives both resets} 500 340 0 0 0.2 0.2 {}
