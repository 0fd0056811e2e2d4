v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=clk}
C {opin.sym} -400 80 0 0 {name=p3 lab=qn}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=s1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2.0, stacked: x rises through two pfets, so
wide, to rise as fast as MN1 falls and read no
bubbles} 40 -78 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=s1}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=x}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {2.0, stacked: x rises through two pfets, so
wide, to rise as fast as MN1 falls and read no
bubbles} 40 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=x}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=d}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {0.42/0.5: long, slows x's fall to its rise
through the stacked pfets} 40 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 360 30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 360 0 0 0 {name=l16 lab=vdd}
T {0.84: y has half a clock period to precharge,
small to keep the clock's load light} 380 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l17 lab=y}
C {lab_pin.sym} 320 160 0 0 {name=l18 lab=x}
C {lab_pin.sym} 360 190 0 0 {name=l19 lab=s2}
C {lab_pin.sym} 360 160 0 0 {name=l20 lab=vss}
T {0.84, stacked evaluate pair with MN3} 380 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l21 lab=s2}
C {lab_pin.sym} 320 320 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 360 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 320 0 0 {name=l24 lab=vss}
T {0.84, stacked evaluate pair with MN2, clocked} 380 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=y}
C {lab_pin.sym} 700 30 0 0 {name=l27 lab=qn}
C {lab_pin.sym} 700 0 0 0 {name=l28 lab=vdd}
T {0.84: drives a phase output or inverter and 1 to
2 fF} 720 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 160 0 0 {name=MN4 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l29 lab=qn}
C {lab_pin.sym} 660 160 0 0 {name=l30 lab=clk}
C {lab_pin.sym} 700 190 0 0 {name=l31 lab=s3}
C {lab_pin.sym} 700 160 0 0 {name=l32 lab=vss}
T {0.64, stacked: about as strong as MP4, so qn
rises and falls alike} 720 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=MN5 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l33 lab=s3}
C {lab_pin.sym} 660 320 0 0 {name=l34 lab=y}
C {lab_pin.sym} 700 350 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 700 320 0 0 {name=l36 lab=vss}
T {0.64, stacked: about as strong as MP4, so qn
rises and falls alike} 720 256 0 0 0.2 0.2 {}
