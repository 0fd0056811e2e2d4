v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fast}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fastb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=1.3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=fn}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {1.3/0.15: minimum length for the fast state, LSB
61.5 ps at tt against the specification's 90} 40 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MN2 L=0.15 W=3.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=fn}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=fast}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vss}
T {3.2: fast footer, 2.5 times MN1, so MN1 sets the
fast fall} 40 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MP1 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=fp}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=in}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=out}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vdd}
T {2.8: about twice MN1 for the pfet's mobility,
fast rise as quick as the fall} 40 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MP2 L=0.15 W=6.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=fastb}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=fp}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vdd}
T {6.8: fast header, 2.4 times MP1, so MP1 sets the
fast rise} 40 416 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l17 lab=out}
C {lab_pin.sym} 320 0 0 0 {name=l18 lab=in}
C {lab_pin.sym} 360 30 0 0 {name=l19 lab=sn}
C {lab_pin.sym} 360 0 0 0 {name=l20 lab=vss}
T {0.42, minimum: MN4 sets the slow fall, and the
gate keeps the ring node light} 380 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=MN4 L=1.0 W=0.92 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l21 lab=sn}
C {lab_pin.sym} 320 160 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} 360 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 160 0 0 {name=l24 lab=vss}
T {0.92/1: 0.92 of the nfet diode, about 18 uA,
twice MP4, so slow states are even (986 and 975
ps at tt); long for flicker and mismatch} 380 82 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 320 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l25 lab=sp}
C {lab_pin.sym} 320 320 0 0 {name=l26 lab=in}
C {lab_pin.sym} 360 350 0 0 {name=l27 lab=out}
C {lab_pin.sym} 360 320 0 0 {name=l28 lab=vdd}
T {0.84: twice MN3, MP4 sets the slow rise, and the
gate keeps the ring node light} 380 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 480 0 0 {name=MP4 L=1.0 W=0.92 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 450 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 320 480 0 0 {name=l30 lab=vbp}
C {lab_pin.sym} 360 510 0 0 {name=l31 lab=sp}
C {lab_pin.sym} 360 480 0 0 {name=l32 lab=vdd}
T {0.92/1: 0.46 of the bias diode, about 9 uA, so B
is near 20 at tt and the loop runs stay short;
long for flicker and mismatch} 380 402 0 0 0.2 0.2 {}
