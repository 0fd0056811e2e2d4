v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sel4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sel3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sel2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sel1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sel0}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=bot0}
T {1x unit cap} 40 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 30 0 0 {name=M1 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 0 0 0 0 {name=l3 lab=bot0}
C {lab_pin.sym} -40 30 0 0 {name=l4 lab=sel0}
C {lab_pin.sym} 0 60 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=vss}
T {switch scales with cap} 20 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C2 model=cap_mim_m3_1 W=3.2 L=3.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 300 -130 0 0 {name=l7 lab=node}
C {lab_pin.sym} 300 -70 0 0 {name=l8 lab=bot1}
T {2x unit cap} 340 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 280 30 0 0 {name=M2 L=0.15 W=2.8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 0 0 0 {name=l9 lab=bot1}
C {lab_pin.sym} 260 30 0 0 {name=l10 lab=sel1}
C {lab_pin.sym} 300 60 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=vss}
T {switch scales with cap} 320 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=C3 model=cap_mim_m3_1 W=3.2 L=3.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 600 -130 0 0 {name=l13 lab=node}
C {lab_pin.sym} 600 -70 0 0 {name=l14 lab=bot2}
T {4x unit cap} 640 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 580 30 0 0 {name=M3 L=0.15 W=2.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l15 lab=bot2}
C {lab_pin.sym} 560 30 0 0 {name=l16 lab=sel2}
C {lab_pin.sym} 600 60 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 600 30 0 0 {name=l18 lab=vss}
T {switch scales with cap} 620 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=C4 model=cap_mim_m3_1 W=3.2 L=3.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l19 lab=node}
C {lab_pin.sym} 900 -70 0 0 {name=l20 lab=bot3}
T {8x unit cap} 940 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 30 0 0 {name=M4 L=0.15 W=2.8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 900 0 0 0 {name=l21 lab=bot3}
C {lab_pin.sym} 860 30 0 0 {name=l22 lab=sel3}
C {lab_pin.sym} 900 60 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 900 30 0 0 {name=l24 lab=vss}
T {switch scales with cap} 920 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C5 model=cap_mim_m3_1 W=3.2 L=3.2 MF=16 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 0 {name=l25 lab=node}
C {lab_pin.sym} 1200 -70 0 0 {name=l26 lab=bot4}
T {16x unit cap} 1240 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1180 30 0 0 {name=M5 L=0.15 W=2.8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1200 0 0 0 {name=l27 lab=bot4}
C {lab_pin.sym} 1160 30 0 0 {name=l28 lab=sel4}
C {lab_pin.sym} 1200 60 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1200 30 0 0 {name=l30 lab=vss}
T {switch scales with cap} 1220 -20 0 0 0.2 0.2 {}
