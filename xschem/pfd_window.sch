v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=up}
C {ipin.sym} -400 40 0 0 {name=p2 lab=dn}
C {ipin.sym} -400 80 0 0 {name=p3 lab=cal_fast}
C {ipin.sym} -400 120 0 0 {name=p4 lab=cal_slow}
C {opin.sym} -400 160 0 0 {name=p5 lab=win}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MUIn L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=up_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=up}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {2.5: the close path has this inverter extra, so
it is fast, fan-out near 1.5} 40 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MUIp L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=up}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=up_b}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {5: twice MUIn, so up_b falls as fast as it rises} 40 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 320 0 0 {name=MDIn L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l9 lab=dn_b}
C {lab_pin.sym} -20 320 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 20 350 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 320 0 0 {name=l12 lab=vss}
T {2.5: the close path has this inverter extra, so
it is fast, fan-out near 1.5} 40 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MDIp L=0.15 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} -20 480 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 20 510 0 0 {name=l15 lab=dn_b}
C {lab_pin.sym} 20 480 0 0 {name=l16 lab=vdd}
T {5: twice MDIn, so dn_b falls as fast as it rises} 40 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 0 {name=MXa L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l17 lab=same_b}
C {lab_pin.sym} 320 0 0 0 {name=l18 lab=up}
C {lab_pin.sym} 360 30 0 0 {name=l19 lab=xs1}
C {lab_pin.sym} 360 0 0 0 {name=l20 lab=vss}
T {1.5: narrower than its foot, it sets the opening
delay to match the close path's extra inverter} 380 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 160 0 0 {name=MXb L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l21 lab=xs1}
C {lab_pin.sym} 320 160 0 0 {name=l22 lab=dn_b}
C {lab_pin.sym} 360 190 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 160 0 0 {name=l24 lab=vss}
T {2.5: already on when up opens the window, wide
so it adds little delay} 380 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 0 {name=MXc L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l25 lab=same_b}
C {lab_pin.sym} 320 320 0 0 {name=l26 lab=dn}
C {lab_pin.sym} 360 350 0 0 {name=l27 lab=xs2}
C {lab_pin.sym} 360 320 0 0 {name=l28 lab=vss}
T {1.5: narrower than its foot, it sets the opening
delay to match the close path's extra inverter} 380 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 480 0 0 {name=MXd L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 450 0 0 {name=l29 lab=xs2}
C {lab_pin.sym} 320 480 0 0 {name=l30 lab=up_b}
C {lab_pin.sym} 360 510 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 360 480 0 0 {name=l32 lab=vss}
T {2.5: already on when dn opens the window, wide
so it adds little delay} 380 416 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MXe L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l34 lab=up_b}
C {lab_pin.sym} 700 30 0 0 {name=l35 lab=xs3}
C {lab_pin.sym} 700 0 0 0 {name=l36 lab=vdd}
T {4, stack of two: closes the window; MXg and MXh
repeat it in swapped order} 720 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 160 0 0 {name=MXf L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l37 lab=xs3}
C {lab_pin.sym} 660 160 0 0 {name=l38 lab=dn_b}
C {lab_pin.sym} 700 190 0 0 {name=l39 lab=same_b}
C {lab_pin.sym} 700 160 0 0 {name=l40 lab=vdd}
T {4, stack of two: closes the window; MXg and MXh
repeat it in swapped order} 720 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 320 0 0 {name=MXg L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 660 320 0 0 {name=l42 lab=dn_b}
C {lab_pin.sym} 700 350 0 0 {name=l43 lab=xs4}
C {lab_pin.sym} 700 320 0 0 {name=l44 lab=vdd}
T {4: twin of MXe and MXf in swapped order, so
up-last and dn-last close alike} 720 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 480 0 0 {name=MXh L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 450 0 0 {name=l45 lab=xs4}
C {lab_pin.sym} 660 480 0 0 {name=l46 lab=up_b}
C {lab_pin.sym} 700 510 0 0 {name=l47 lab=same_b}
C {lab_pin.sym} 700 480 0 0 {name=l48 lab=vdd}
T {4: twin of MXe and MXf in swapped order, so
up-last and dn-last close alike} 720 416 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 640 0 0 {name=MXi L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 610 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 660 640 0 0 {name=l50 lab=up}
C {lab_pin.sym} 700 670 0 0 {name=l51 lab=xs5}
C {lab_pin.sym} 700 640 0 0 {name=l52 lab=vdd}
T {0.42, minimum: holds same_b high after reset, no
timed edge} 720 576 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 800 0 0 {name=MXj L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 770 0 0 {name=l53 lab=xs5}
C {lab_pin.sym} 660 800 0 0 {name=l54 lab=dn}
C {lab_pin.sym} 700 830 0 0 {name=l55 lab=same_b}
C {lab_pin.sym} 700 800 0 0 {name=l56 lab=vdd}
T {0.42, minimum: holds same_b high after reset, no
timed edge} 720 736 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MT1n L=0.15 W=1.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l57 lab=open}
C {lab_pin.sym} 1000 0 0 0 {name=l58 lab=same_b}
C {lab_pin.sym} 1040 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 1040 0 0 0 {name=l60 lab=vss}
T {1.6: taper of about 1.5, short edges so windows
under 100 ps survive} 1060 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 160 0 0 {name=MT1p L=0.15 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1000 160 0 0 {name=l62 lab=same_b}
C {lab_pin.sym} 1040 190 0 0 {name=l63 lab=open}
C {lab_pin.sym} 1040 160 0 0 {name=l64 lab=vdd}
T {3.5: about twice MT1n, so open and close edges
match} 1060 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 320 0 0 {name=MT2n L=0.15 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 290 0 0 {name=l65 lab=win_b}
C {lab_pin.sym} 1000 320 0 0 {name=l66 lab=open}
C {lab_pin.sym} 1040 350 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1040 320 0 0 {name=l68 lab=vss}
T {2.5: taper of about 1.5 onto the 11 um output
stage} 1060 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 480 0 0 {name=MT2p L=0.15 W=5.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 450 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1000 480 0 0 {name=l70 lab=open}
C {lab_pin.sym} 1040 510 0 0 {name=l71 lab=win_b}
C {lab_pin.sym} 1040 480 0 0 {name=l72 lab=vdd}
T {5.5: about twice MT2n, so open and close edges
match} 1060 416 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MFIn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l73 lab=fast_b}
C {lab_pin.sym} 1340 0 0 0 {name=l74 lab=cal_fast}
C {lab_pin.sym} 1380 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l76 lab=vss}
T {0.42, minimum: static calibration input, not
timed} 1400 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 160 0 0 {name=MFIp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 130 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1340 160 0 0 {name=l78 lab=cal_fast}
C {lab_pin.sym} 1380 190 0 0 {name=l79 lab=fast_b}
C {lab_pin.sym} 1380 160 0 0 {name=l80 lab=vdd}
T {0.84: static calibration input, not timed} 1400 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MOa L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l82 lab=win_b}
C {lab_pin.sym} 1720 30 0 0 {name=l83 lab=os}
C {lab_pin.sym} 1720 0 0 0 {name=l84 lab=vdd}
T {8 in 2 fingers: raises win into tdc_win's 9 um
input, wide against MOb in series and the pfet's
mobility} 1740 -78 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 160 0 0 {name=MOb L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l85 lab=os}
C {lab_pin.sym} 1680 160 0 0 {name=l86 lab=cal_slow}
C {lab_pin.sym} 1720 190 0 0 {name=l87 lab=win}
C {lab_pin.sym} 1720 160 0 0 {name=l88 lab=vdd}
T {16 in 4 fingers: static switch at twice MOa, so
it costs MOa little drive} 1740 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 320 0 0 {name=MOc L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 290 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1680 320 0 0 {name=l90 lab=fast_b}
C {lab_pin.sym} 1720 350 0 0 {name=l91 lab=win}
C {lab_pin.sym} 1720 320 0 0 {name=l92 lab=vdd}
T {0.84: forces the window on during fast
calibration, static, not timed} 1740 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 0 0 0 {name=MOd L=0.15 W=3 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 -30 0 0 {name=l93 lab=win}
C {lab_pin.sym} 2020 0 0 0 {name=l94 lab=win_b}
C {lab_pin.sym} 2060 30 0 0 {name=l95 lab=ns}
C {lab_pin.sym} 2060 0 0 0 {name=l96 lab=vss}
T {3 in 2 fingers: lowers win into tdc_win's 9 um
input} 2080 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 160 0 0 {name=MOe L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 130 0 0 {name=l97 lab=win}
C {lab_pin.sym} 2020 160 0 0 {name=l98 lab=cal_slow}
C {lab_pin.sym} 2060 190 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 2060 160 0 0 {name=l100 lab=vss}
T {0.42, minimum: forces the window off during slow
calibration, static} 2080 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2040 320 0 0 {name=MOf L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 290 0 0 {name=l101 lab=ns}
C {lab_pin.sym} 2020 320 0 0 {name=l102 lab=fast_b}
C {lab_pin.sym} 2060 350 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2060 320 0 0 {name=l104 lab=vss}
T {6 in 2 fingers: static switch at twice MOd, so
it costs MOd little drive} 2080 256 0 0 0.2 0.2 {}
