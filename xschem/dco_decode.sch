v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=band4}
C {ipin.sym} -400 40 0 0 {name=p2 lab=band3}
C {ipin.sym} -400 80 0 0 {name=p3 lab=band2}
C {ipin.sym} -400 120 0 0 {name=p4 lab=band1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=band0}
C {opin.sym} -400 200 0 0 {name=p6 lab=sel4}
C {opin.sym} -400 240 0 0 {name=p7 lab=sel3}
C {opin.sym} -400 280 0 0 {name=p8 lab=sel2}
C {opin.sym} -400 320 0 0 {name=p9 lab=sel1}
C {opin.sym} -400 360 0 0 {name=p10 lab=sel0}
C {iopin.sym} -400 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -30 0 0 {name=l2 lab=sel0}
C {lab_pin.sym} -20 -60 0 0 {name=l3 lab=band0}
C {lab_pin.sym} 20 -60 0 0 {name=l4 lab=vdd}
T {inverter, static} 40 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 80 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 50 0 0 {name=l5 lab=sel0}
C {lab_pin.sym} -20 80 0 0 {name=l6 lab=band0}
C {lab_pin.sym} 20 110 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 80 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -90 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 -30 0 0 {name=l10 lab=sel1}
C {lab_pin.sym} 280 -60 0 0 {name=l11 lab=band1}
C {lab_pin.sym} 320 -60 0 0 {name=l12 lab=vdd}
T {inverter, static} 340 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 50 0 0 {name=l13 lab=sel1}
C {lab_pin.sym} 280 80 0 0 {name=l14 lab=band1}
C {lab_pin.sym} 320 110 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 80 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -90 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -30 0 0 {name=l18 lab=sel2}
C {lab_pin.sym} 580 -60 0 0 {name=l19 lab=band2}
C {lab_pin.sym} 620 -60 0 0 {name=l20 lab=vdd}
T {inverter, static} 640 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 50 0 0 {name=l21 lab=sel2}
C {lab_pin.sym} 580 80 0 0 {name=l22 lab=band2}
C {lab_pin.sym} 620 110 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 620 80 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -90 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 920 -30 0 0 {name=l26 lab=sel3}
C {lab_pin.sym} 880 -60 0 0 {name=l27 lab=band3}
C {lab_pin.sym} 920 -60 0 0 {name=l28 lab=vdd}
T {inverter, static} 940 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 80 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 50 0 0 {name=l29 lab=sel3}
C {lab_pin.sym} 880 80 0 0 {name=l30 lab=band3}
C {lab_pin.sym} 920 110 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 920 80 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -90 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1220 -30 0 0 {name=l34 lab=sel4}
C {lab_pin.sym} 1180 -60 0 0 {name=l35 lab=band4}
C {lab_pin.sym} 1220 -60 0 0 {name=l36 lab=vdd}
T {inverter, static} 1240 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 80 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 50 0 0 {name=l37 lab=sel4}
C {lab_pin.sym} 1180 80 0 0 {name=l38 lab=band4}
C {lab_pin.sym} 1220 110 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1220 80 0 0 {name=l40 lab=vss}
