v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vn}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {4/2 unit diode, 2 um long for matching to MN2's
four units and for output resistance} 40 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN2 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vp}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=vn}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=vr}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {four units of MN1 (K = 4), so the core carries
about 10 uA a branch with R1} 40 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_nd.sym} 0 320 0 0 {name=R1 W=0.42 L=30 model=res_generic_nd spiceprefix=X mult=1}
C {lab_pin.sym} 0 290 0 0 {name=l9 lab=vr}
C {lab_pin.sym} 0 350 0 0 {name=l10 lab=vss}
C {lab_pin.sym} -20 320 0 0 {name=l11 lab=vss}
T {0.42/30 n-diffusion: sets the branch current
with K, and its +0.14%/K offsets the mobility,
so the sinks stay 18 to 23 uA over corners} 40 242 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l13 lab=vp}
C {lab_pin.sym} 360 30 0 0 {name=l14 lab=vn}
C {lab_pin.sym} 360 0 0 0 {name=l15 lab=vdd}
T {4/2, equal to MP2: 1:1 mirror, long so both
branches match despite unequal drain voltages} 380 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 160 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 320 160 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 360 190 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 360 160 0 0 {name=l19 lab=vdd}
T {4/2 mirror diode, equal to MP1 so the branches
carry the same current} 380 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MP3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 700 30 0 0 {name=l22 lab=st}
C {lab_pin.sym} 700 0 0 0 {name=l23 lab=vdd}
T {0.42/8: weak and long, so the always-on start-up
current is small beside the 10 uA branches} 720 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 160 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l24 lab=st}
C {lab_pin.sym} 660 160 0 0 {name=l25 lab=vn}
C {lab_pin.sym} 700 190 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 700 160 0 0 {name=l27 lab=vss}
T {4/1: strong, at the running vn it sinks far more
than MP3 sources, so st stays low} 720 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 660 320 0 0 {name=l29 lab=st}
C {lab_pin.sym} 700 350 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 700 320 0 0 {name=l31 lab=vss}
T {1/0.5: pulls vp to vss while st is high, only
enough to start the loop} 720 256 0 0 0.2 0.2 {}
