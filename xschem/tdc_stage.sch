v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {opin.sym} -300 40 0 0 {name=p2 lab=out}
C {ipin.sym} -300 80 0 0 {name=p3 lab=fast}
C {ipin.sym} -300 120 0 0 {name=p4 lab=fastb}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vbp}
C {ipin.sym} -300 200 0 0 {name=p6 lab=vbn}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=fn}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=in}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {fast branch} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN2 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=fn}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=fast}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vss}
T {window switch, rail side} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MP1 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=fp}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=out}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=in}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vdd}
T {rise matched to fall} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP2 L=0.15 W=6.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l14 lab=fp}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=fastb}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=vdd}
T {window switch, rail side} 1460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=out}
C {lab_pin.sym} 220 330 0 0 {name=l18 lab=sn}
C {lab_pin.sym} 180 300 0 0 {name=l19 lab=in}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
T {slow branch} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MN4 L=1.0 W=3.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 620 330 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 580 300 0 0 {name=l23 lab=vbn}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vss}
T {slow current} 660 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 1020 330 0 0 {name=l26 lab=out}
C {lab_pin.sym} 980 300 0 0 {name=l27 lab=in}
C {lab_pin.sym} 1020 300 0 0 {name=l28 lab=vdd}
T {slow branch} 1060 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MP4 L=1.0 W=6.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 330 0 0 {name=l30 lab=sp}
C {lab_pin.sym} 1380 300 0 0 {name=l31 lab=vbp}
C {lab_pin.sym} 1420 300 0 0 {name=l32 lab=vdd}
T {slow current} 1460 290 0 0 0.2 0.2 {}
