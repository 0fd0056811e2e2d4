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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1n L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {0.84: light load on the Schmitt's output} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=M1p L=0.15 W=1.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=in}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=n1}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {1.8: about twice M1n for even edges, light load
on the Schmitt} 40 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=M2n L=0.15 W=2.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l9 lab=n2}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=n1}
C {lab_pin.sym} 360 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 360 0 0 0 {name=l12 lab=vss}
T {2.4 in 2 fingers: taper of about three} 380 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 160 0 0 {name=M2p L=0.15 W=5.4 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 320 160 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 360 190 0 0 {name=l15 lab=n2}
C {lab_pin.sym} 360 160 0 0 {name=l16 lab=vdd}
T {5.4 in 2 fingers: taper of about three, about
twice M2n} 380 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M3n L=0.15 W=7 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 660 0 0 0 {name=l18 lab=n2}
C {lab_pin.sym} 700 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l20 lab=vss}
T {7 in 4 fingers: drives ref into the phase flop
clocks, the PFD and sign flops and the logic's
clock root} 720 -78 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 160 0 0 {name=M3p L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 660 160 0 0 {name=l22 lab=n2}
C {lab_pin.sym} 700 190 0 0 {name=l23 lab=out}
C {lab_pin.sym} 700 160 0 0 {name=l24 lab=vdd}
T {16 in 4 fingers: about twice M3n for even ref
edges into that load} 720 96 0 0 0.2 0.2 {}
