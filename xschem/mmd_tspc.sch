v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=clk}
C {ipin.sym} -300 40 0 0 {name=p2 lab=d}
C {opin.sym} -300 80 0 0 {name=p3 lab=qn}
C {opin.sym} -300 120 0 0 {name=p4 lab=q}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=d}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=x1}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vdd}
T {stacked pull-up, doubled} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l5 lab=x1}
C {lab_pin.sym} 280 100 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 320 130 0 0 {name=l7 lab=a}
C {lab_pin.sym} 320 100 0 0 {name=l8 lab=vdd}
T {stacked pull-up, doubled} 340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l9 lab=a}
C {lab_pin.sym} 580 100 0 0 {name=l10 lab=d}
C {lab_pin.sym} 620 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l12 lab=vss}
T {single pull-down} 640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=MP3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 880 100 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 920 130 0 0 {name=l15 lab=b}
C {lab_pin.sym} 920 100 0 0 {name=l16 lab=vdd}
T {precharge within half period} 940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l17 lab=b}
C {lab_pin.sym} 1180 100 0 0 {name=l18 lab=a}
C {lab_pin.sym} 1220 130 0 0 {name=l19 lab=y2}
C {lab_pin.sym} 1220 100 0 0 {name=l20 lab=vss}
T {fast discharge of b} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=MN3 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l21 lab=y2}
C {lab_pin.sym} 1480 100 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 1520 100 0 0 {name=l24 lab=vss}
T {fast discharge of b} 1540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP4 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=b}
C {lab_pin.sym} 20 430 0 0 {name=l27 lab=qn}
C {lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
T {drives gate and inverter} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l29 lab=qn}
C {lab_pin.sym} 280 400 0 0 {name=l30 lab=b}
C {lab_pin.sym} 320 430 0 0 {name=l31 lab=y3}
C {lab_pin.sym} 320 400 0 0 {name=l32 lab=vss}
T {stack of two} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l33 lab=y3}
C {lab_pin.sym} 580 400 0 0 {name=l34 lab=clk}
C {lab_pin.sym} 620 430 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 620 400 0 0 {name=l36 lab=vss}
T {stack of two} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MP6 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 880 400 0 0 {name=l38 lab=qn}
C {lab_pin.sym} 920 430 0 0 {name=l39 lab=q}
C {lab_pin.sym} 920 400 0 0 {name=l40 lab=vdd}
T {output inverter, fan-out two} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MN6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l41 lab=q}
C {lab_pin.sym} 1180 400 0 0 {name=l42 lab=qn}
C {lab_pin.sym} 1220 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1220 400 0 0 {name=l44 lab=vss}
T {half the pull-up} 1240 440 0 0 0.2 0.2 {}
