v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=clk}
C {opin.sym} -400 40 0 0 {name=p2 lab=qn}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {0.42, minimum: light load on qn; at 0.84 the
ripple to bit 1 came 500 ps late} 40 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=s1}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {0.42, minimum, stacked: light load on qn and the
bank clock} 40 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {0.42, minimum: light load on qn} 40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MP3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 360 30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 360 0 0 0 {name=l16 lab=vdd}
T {1.0: precharges y within half a fast ring period} 380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=MN2 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l17 lab=y}
C {lab_pin.sym} 320 160 0 0 {name=l18 lab=x}
C {lab_pin.sym} 360 190 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 360 160 0 0 {name=l20 lab=vss}
T {0.64, stacked: y falls within half a fast ring
period} 380 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 0 {name=MN3 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 320 320 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 360 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 320 0 0 {name=l24 lab=vss}
T {0.64, stacked: y falls within half a fast ring
period} 380 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MP4 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=y}
C {lab_pin.sym} 700 30 0 0 {name=l27 lab=qn}
C {lab_pin.sym} 700 0 0 0 {name=l28 lab=vdd}
T {1.0: raises qn into bit 1's clock, the bit-0
sample flop and 2 fF} 720 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 160 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l29 lab=qn}
C {lab_pin.sym} 660 160 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 700 190 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 700 160 0 0 {name=l32 lab=vss}
T {0.42, narrow: qn falls as late as it rises
through y} 720 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 660 320 0 0 {name=l34 lab=y}
C {lab_pin.sym} 700 350 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 700 320 0 0 {name=l36 lab=vss}
T {0.42, narrow: qn falls as late as it rises
through y} 720 256 0 0 0.2 0.2 {}
