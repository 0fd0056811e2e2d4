v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=a}
C {ipin.sym} -400 40 0 0 {name=p2 lab=b}
C {ipin.sym} -400 80 0 0 {name=p3 lab=c}
C {opin.sym} -400 120 0 0 {name=p4 lab=y}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2.0: drives div into the PFD's dn flop clock,
the logic's buf_2 and 3 fF} 40 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=b}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=y}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {2.0: drives div into the PFD's dn flop clock,
the logic's buf_2 and 3 fF} 40 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=c}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=y}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {2.0: drives div into the PFD's dn flop clock,
the logic's buf_2 and 3 fF} 40 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MN1 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l13 lab=y}
C {lab_pin.sym} 320 0 0 0 {name=l14 lab=a}
C {lab_pin.sym} 360 30 0 0 {name=l15 lab=x}
C {lab_pin.sym} 360 0 0 0 {name=l16 lab=vss}
T {2.0, stack of three: the slower fall is absorbed
by the three retiming flops (high 2.95 to 2.97
periods)} 380 -78 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=MN2 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l17 lab=x}
C {lab_pin.sym} 320 160 0 0 {name=l18 lab=b}
C {lab_pin.sym} 360 190 0 0 {name=l19 lab=z}
C {lab_pin.sym} 360 160 0 0 {name=l20 lab=vss}
T {2.0, stack of three: the slower fall is absorbed
by the three retiming flops (high 2.95 to 2.97
periods)} 380 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 0 {name=MN3 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l21 lab=z}
C {lab_pin.sym} 320 320 0 0 {name=l22 lab=c}
C {lab_pin.sym} 360 350 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 320 0 0 {name=l24 lab=vss}
T {2.0, stack of three: the slower fall is absorbed
by the three retiming flops (high 2.95 to 2.97
periods)} 380 242 0 0 0.2 0.2 {}
