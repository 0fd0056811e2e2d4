v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=up}
C {ipin.sym} -300 60 0 0 {name=p2 lab=dn}
C {ipin.sym} -300 120 0 0 {name=p3 lab=cal_fast}
C {ipin.sym} -300 180 0 0 {name=p4 lab=cal_slow}
C {opin.sym} -300 240 0 0 {name=p5 lab=win}
C {iopin.sym} -300 300 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 360 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MUIn L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=up_b}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=up}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {sets close delay} 240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 0 0 0 {name=MUIp L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 480 30 0 0 {name=l6 lab=up_b}
C {lab_pin.sym} 440 0 0 0 {name=l7 lab=up}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vdd}
T {sets close delay} 500 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MDIn L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 -30 0 0 {name=l9 lab=dn_b}
C {lab_pin.sym} 740 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 700 0 0 0 {name=l11 lab=dn}
C {lab_pin.sym} 740 0 0 0 {name=l12 lab=vss}
T {sets close delay} 760 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 0 0 0 {name=MDIp L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1000 30 0 0 {name=l14 lab=dn_b}
C {lab_pin.sym} 960 0 0 0 {name=l15 lab=dn}
C {lab_pin.sym} 1000 0 0 0 {name=l16 lab=vdd}
T {sets close delay} 1020 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MXa L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l17 lab=same_b}
C {lab_pin.sym} 1260 30 0 0 {name=l18 lab=xs1}
C {lab_pin.sym} 1220 0 0 0 {name=l19 lab=up}
C {lab_pin.sym} 1260 0 0 0 {name=l20 lab=vss}
T {opens on up} 1280 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MXb L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=xs1}
C {lab_pin.sym} 1520 30 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 1480 0 0 0 {name=l23 lab=dn_b}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=vss}
T {opens on up} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MXc L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l25 lab=same_b}
C {lab_pin.sym} 220 330 0 0 {name=l26 lab=xs2}
C {lab_pin.sym} 180 300 0 0 {name=l27 lab=dn}
C {lab_pin.sym} 220 300 0 0 {name=l28 lab=vss}
T {opens on dn} 240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 300 0 0 {name=MXd L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 270 0 0 {name=l29 lab=xs2}
C {lab_pin.sym} 480 330 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 440 300 0 0 {name=l31 lab=up_b}
C {lab_pin.sym} 480 300 0 0 {name=l32 lab=vss}
T {opens on dn} 500 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 300 0 0 {name=MXe L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 270 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 740 330 0 0 {name=l34 lab=xs3}
C {lab_pin.sym} 700 300 0 0 {name=l35 lab=up_b}
C {lab_pin.sym} 740 300 0 0 {name=l36 lab=vdd}
T {closes, stack order} 760 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 300 0 0 {name=MXf L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 270 0 0 {name=l37 lab=xs3}
C {lab_pin.sym} 1000 330 0 0 {name=l38 lab=same_b}
C {lab_pin.sym} 960 300 0 0 {name=l39 lab=dn_b}
C {lab_pin.sym} 1000 300 0 0 {name=l40 lab=vdd}
T {swapped in twin stack} 1020 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 300 0 0 {name=MXg L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 270 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 1260 330 0 0 {name=l42 lab=xs4}
C {lab_pin.sym} 1220 300 0 0 {name=l43 lab=dn_b}
C {lab_pin.sym} 1260 300 0 0 {name=l44 lab=vdd}
T {twin stack, same delay} 1280 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MXh L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 270 0 0 {name=l45 lab=xs4}
C {lab_pin.sym} 1520 330 0 0 {name=l46 lab=same_b}
C {lab_pin.sym} 1480 300 0 0 {name=l47 lab=up_b}
C {lab_pin.sym} 1520 300 0 0 {name=l48 lab=vdd}
T {for up and dn} 1540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 600 0 0 {name=MXi L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 220 630 0 0 {name=l50 lab=xs5}
C {lab_pin.sym} 180 600 0 0 {name=l51 lab=up}
C {lab_pin.sym} 220 600 0 0 {name=l52 lab=vdd}
T {after reset only} 240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 600 0 0 {name=MXj L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 570 0 0 {name=l53 lab=xs5}
C {lab_pin.sym} 480 630 0 0 {name=l54 lab=same_b}
C {lab_pin.sym} 440 600 0 0 {name=l55 lab=dn}
C {lab_pin.sym} 480 600 0 0 {name=l56 lab=vdd}
T {after reset only} 500 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MT1n L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 570 0 0 {name=l57 lab=open}
C {lab_pin.sym} 740 630 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 700 600 0 0 {name=l59 lab=same_b}
C {lab_pin.sym} 740 600 0 0 {name=l60 lab=vss}
T {taper} 760 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 600 0 0 {name=MT1p L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1000 630 0 0 {name=l62 lab=open}
C {lab_pin.sym} 960 600 0 0 {name=l63 lab=same_b}
C {lab_pin.sym} 1000 600 0 0 {name=l64 lab=vdd}
T {taper} 1020 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MT2n L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 570 0 0 {name=l65 lab=win_b}
C {lab_pin.sym} 1260 630 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l67 lab=open}
C {lab_pin.sym} 1260 600 0 0 {name=l68 lab=vss}
T {taper} 1280 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MT2p L=0.15 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 630 0 0 {name=l70 lab=win_b}
C {lab_pin.sym} 1480 600 0 0 {name=l71 lab=open}
C {lab_pin.sym} 1520 600 0 0 {name=l72 lab=vdd}
T {taper} 1540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MFIn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l73 lab=fast_b}
C {lab_pin.sym} 220 930 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 180 900 0 0 {name=l75 lab=cal_fast}
C {lab_pin.sym} 220 900 0 0 {name=l76 lab=vss}
T {calibration, not timed} 240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 460 900 0 0 {name=MFIp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 870 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 480 930 0 0 {name=l78 lab=fast_b}
C {lab_pin.sym} 440 900 0 0 {name=l79 lab=cal_fast}
C {lab_pin.sym} 480 900 0 0 {name=l80 lab=vdd}
T {calibration, not timed} 500 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 900 0 0 {name=MOa L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 740 870 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 740 930 0 0 {name=l82 lab=os}
C {lab_pin.sym} 700 900 0 0 {name=l83 lab=win_b}
C {lab_pin.sym} 740 900 0 0 {name=l84 lab=vdd}
T {drives ring switches} 760 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 900 0 0 {name=MOb L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1000 870 0 0 {name=l85 lab=os}
C {lab_pin.sym} 1000 930 0 0 {name=l86 lab=win}
C {lab_pin.sym} 960 900 0 0 {name=l87 lab=cal_slow}
C {lab_pin.sym} 1000 900 0 0 {name=l88 lab=vdd}
T {static, wide} 1020 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1240 900 0 0 {name=MOc L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1260 870 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1260 930 0 0 {name=l90 lab=win}
C {lab_pin.sym} 1220 900 0 0 {name=l91 lab=fast_b}
C {lab_pin.sym} 1260 900 0 0 {name=l92 lab=vdd}
T {forces window on} 1280 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=MOd L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 870 0 0 {name=l93 lab=win}
C {lab_pin.sym} 1520 930 0 0 {name=l94 lab=ns}
C {lab_pin.sym} 1480 900 0 0 {name=l95 lab=win_b}
C {lab_pin.sym} 1520 900 0 0 {name=l96 lab=vss}
T {drives ring switches} 1540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MOe L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l97 lab=win}
C {lab_pin.sym} 220 1230 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l99 lab=cal_slow}
C {lab_pin.sym} 220 1200 0 0 {name=l100 lab=vss}
T {forces window off} 240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=MOf L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1170 0 0 {name=l101 lab=ns}
C {lab_pin.sym} 480 1230 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 440 1200 0 0 {name=l103 lab=fast_b}
C {lab_pin.sym} 480 1200 0 0 {name=l104 lab=vss}
T {static, wide} 500 1240 0 0 0.2 0.2 {}
