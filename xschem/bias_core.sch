v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vn}
C {iopin.sym} -300 60 0 0 {name=p2 lab=vdd}
C {iopin.sym} -300 120 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=vn}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=vn}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {unit diode, long for matching} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MN2 L=2 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=vp}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=vr}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=vn}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
T {four units, sets K} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 720 0 0 0 {name=R1 L=5.65 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l9 lab=vr}
C {lab_pin.sym} 720 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=vss}
T {sets the current} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l13 lab=vn}
C {lab_pin.sym} 960 0 0 0 {name=l14 lab=vp}
C {lab_pin.sym} 1000 0 0 0 {name=l15 lab=vdd}
T {mirror, long for matching} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 0 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 1260 30 0 0 {name=l17 lab=vp}
C {lab_pin.sym} 1220 0 0 0 {name=l18 lab=vp}
C {lab_pin.sym} 1260 0 0 0 {name=l19 lab=vdd}
T {mirror diode} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MP3 L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 1520 30 0 0 {name=l21 lab=st}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l23 lab=vdd}
T {weak start-up pull-up} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l24 lab=st}
C {lab_pin.sym} 220 330 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l26 lab=vn}
C {lab_pin.sym} 220 300 0 0 {name=l27 lab=vss}
T {start-up sense, strong} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=MN4 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l28 lab=vp}
C {lab_pin.sym} 480 330 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l30 lab=st}
C {lab_pin.sym} 480 300 0 0 {name=l31 lab=vss}
T {start-up kick} 500 340 0 0 0.2 0.2 {}
