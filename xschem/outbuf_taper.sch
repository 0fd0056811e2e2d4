v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2.4: 3.4 um of gate, a light load on clk2, whose
edges div2 balances within 15 ps} 40 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=s1}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {1.0: 3.4 um of gate, a light load on clk2, whose
edges div2 balances within 15 ps} 40 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MP2 L=0.15 W=9.6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=s1}
C {lab_pin.sym} 360 30 0 0 {name=l11 lab=s2}
C {lab_pin.sym} 360 0 0 0 {name=l12 lab=vdd}
T {9.6 in 2 fingers: taper of about four from the
first stage} 380 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=MN2 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l13 lab=s2}
C {lab_pin.sym} 320 160 0 0 {name=l14 lab=s1}
C {lab_pin.sym} 360 190 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 360 160 0 0 {name=l16 lab=vss}
T {4.0: taper of about four from the first stage} 380 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MP3 L=0.15 W=54.0 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l18 lab=s2}
C {lab_pin.sym} 700 30 0 0 {name=l19 lab=s3}
C {lab_pin.sym} 700 0 0 0 {name=l20 lab=vdd}
T {54 in 14 fingers: widened from 38 so the slower
falling path is balanced, duty 50.09% at ss} 720 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 160 0 0 {name=MN3 L=0.15 W=16.0 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l21 lab=s3}
C {lab_pin.sym} 660 160 0 0 {name=l22 lab=s2}
C {lab_pin.sym} 700 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 700 160 0 0 {name=l24 lab=vss}
T {16 in 4 fingers: taper of about five from the
second stage} 720 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MP4 L=0.15 W=150.0 nf=38 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l26 lab=s3}
C {lab_pin.sym} 1040 30 0 0 {name=l27 lab=out}
C {lab_pin.sym} 1040 0 0 0 {name=l28 lab=vdd}
T {150 in 38 fingers: drives the ADC clock tree,
widened from 134 with MP3 for the duty at ss} 1060 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 160 0 0 {name=MN4 L=0.15 W=56.0 nf=14 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 0 {name=l29 lab=out}
C {lab_pin.sym} 1000 160 0 0 {name=l30 lab=s3}
C {lab_pin.sym} 1040 190 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1040 160 0 0 {name=l32 lab=vss}
T {56 in 14 fingers: drives the ADC clock tree (0.2
pF, 100 ohm, 0.8 pF and a clkbuf_16)} 1060 96 0 0 0.2 0.2 {}
