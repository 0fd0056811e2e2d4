v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=clk}
C {opin.sym} -300 80 0 0 {name=p3 lab=qn}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=s1}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=d}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vdd}
T {wide, against two in series} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=s1}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=x}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=x}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=d}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
T {long, x rises and falls alike} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l14 lab=y}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=clk}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=vdd}
T {precharge} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=y}
C {lab_pin.sym} 220 330 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 180 300 0 0 {name=l19 lab=x}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
T {evaluate} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 620 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l23 lab=clk}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1020 330 0 0 {name=l26 lab=qn}
C {lab_pin.sym} 980 300 0 0 {name=l27 lab=y}
C {lab_pin.sym} 1020 300 0 0 {name=l28 lab=vdd}
T {output stage} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l29 lab=qn}
C {lab_pin.sym} 1420 330 0 0 {name=l30 lab=s3}
C {lab_pin.sym} 1380 300 0 0 {name=l31 lab=clk}
C {lab_pin.sym} 1420 300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 220 630 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l35 lab=y}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=vss}
