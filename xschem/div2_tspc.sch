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
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=qn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {1.0, stacked: twice MN1 against the series pair,
a settles within half a period at 800 MHz} 40 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=x1}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=a}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {1.0, stacked: twice MN1 against the series pair,
a settles within half a period at 800 MHz} 40 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=a}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {0.5: single pull-down, half the stacked pfets,
light load on qn} 40 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MP3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 360 30 0 0 {name=l15 lab=b}
C {lab_pin.sym} 360 0 0 0 {name=l16 lab=vdd}
T {1.0: precharges b within half a period at 800
MHz} 380 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=MN2 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l17 lab=b}
C {lab_pin.sym} 320 160 0 0 {name=l18 lab=a}
C {lab_pin.sym} 360 190 0 0 {name=l19 lab=y2}
C {lab_pin.sym} 360 160 0 0 {name=l20 lab=vss}
T {1.5, stacked: b falls fast, since its fall
starts the rising clk2 edge} 380 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 0 {name=MN3 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l21 lab=y2}
C {lab_pin.sym} 320 320 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 360 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 320 0 0 {name=l24 lab=vss}
T {1.5, stacked: b falls fast, since its fall
starts the rising clk2 edge} 380 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MP4 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=b}
C {lab_pin.sym} 700 30 0 0 {name=l27 lab=qn}
C {lab_pin.sym} 700 0 0 0 {name=l28 lab=vdd}
T {2.0, strong: the rise comes through two stages,
so this one is made fast} 720 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 160 0 0 {name=MN4 L=0.15 W=0.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l29 lab=qn}
C {lab_pin.sym} 660 160 0 0 {name=l30 lab=b}
C {lab_pin.sym} 700 190 0 0 {name=l31 lab=y3}
C {lab_pin.sym} 700 160 0 0 {name=l32 lab=vss}
T {0.62, weak: slows the one-stage fall to the
two-stage rise with 2 fF on clk2, 11.3 and 12.0
ps apart at ss} 720 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=MN5 L=0.15 W=0.62 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l33 lab=y3}
C {lab_pin.sym} 660 320 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 700 350 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 700 320 0 0 {name=l36 lab=vss}
T {0.62, weak: slows the one-stage fall to the
two-stage rise with 2 fF on clk2, 11.3 and 12.0
ps apart at ss} 720 242 0 0 0.2 0.2 {}
