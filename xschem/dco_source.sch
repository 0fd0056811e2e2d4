v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=pgate}
C {ipin.sym} -400 40 0 0 {name=p2 lab=fine9}
C {ipin.sym} -400 80 0 0 {name=p3 lab=fine8}
C {ipin.sym} -400 120 0 0 {name=p4 lab=fine7}
C {ipin.sym} -400 160 0 0 {name=p5 lab=fine6}
C {ipin.sym} -400 200 0 0 {name=p6 lab=fine5}
C {ipin.sym} -400 240 0 0 {name=p7 lab=fine4}
C {ipin.sym} -400 280 0 0 {name=p8 lab=fine3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=fine2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=fine1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=fine0}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vring}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vdd}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MB L=2.0 W=0.42 nf=1 mult=4000 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pgate}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vring}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {base current, 4000 units of the DAC's own 0.42/2
unit, so the fine span (the DAC's share of the
current) holds over corners. L = 2 um for
flicker and for a low gm/I, which keeps the
filtered gate's frequency gain low} 40 -98 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MU0 L=2.0 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=pgate}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=cell0}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {1 units for bit 0, about 0.5 uA each at the
base's density} 40 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MS0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=cell0}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=fineb0}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vring}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vdd}
T {steers bit 0 into the rail. 0.42 um drops under
40 mV at the bit's current, so the units keep
their headroom} 40 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MD0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=cell0}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=fine0}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=dummy}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vdd}
T {steers bit 0 into the dummy, the same size as
MS0 so the cell node sees the same switch either
way} 40 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 0 0 0 {name=MIP0 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 360 0 0 0 {name=l18 lab=fine0}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=fineb0}
C {lab_pin.sym} 400 0 0 0 {name=l20 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 420 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 200 0 0 {name=MIN0 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=fineb0}
C {lab_pin.sym} 360 200 0 0 {name=l22 lab=fine0}
C {lab_pin.sym} 400 230 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 400 200 0 0 {name=l24 lab=vss}
T {code inverter, half the pull-up's width} 420 166 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 400 0 0 {name=MU1 L=2.0 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 370 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 360 400 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 400 430 0 0 {name=l27 lab=cell1}
C {lab_pin.sym} 400 400 0 0 {name=l28 lab=vdd}
T {2 units for bit 1, about 0.5 uA each at the
base's density} 420 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 600 0 0 {name=MS1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l29 lab=cell1}
C {lab_pin.sym} 360 600 0 0 {name=l30 lab=fineb1}
C {lab_pin.sym} 400 630 0 0 {name=l31 lab=vring}
C {lab_pin.sym} 400 600 0 0 {name=l32 lab=vdd}
T {steers bit 1 into the rail. 0.42 um drops under
40 mV at the bit's current, so the units keep
their headroom} 420 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 0 0 0 {name=MD1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l33 lab=cell1}
C {lab_pin.sym} 740 0 0 0 {name=l34 lab=fine1}
C {lab_pin.sym} 780 30 0 0 {name=l35 lab=dummy}
C {lab_pin.sym} 780 0 0 0 {name=l36 lab=vdd}
T {steers bit 1 into the dummy, the same size as
MS1 so the cell node sees the same switch either
way} 800 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 200 0 0 {name=MIP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 740 200 0 0 {name=l38 lab=fine1}
C {lab_pin.sym} 780 230 0 0 {name=l39 lab=fineb1}
C {lab_pin.sym} 780 200 0 0 {name=l40 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 800 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 400 0 0 {name=MIN1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l41 lab=fineb1}
C {lab_pin.sym} 740 400 0 0 {name=l42 lab=fine1}
C {lab_pin.sym} 780 430 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 780 400 0 0 {name=l44 lab=vss}
T {code inverter, half the pull-up's width} 800 366 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 600 0 0 {name=MU2 L=2.0 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 740 600 0 0 {name=l46 lab=pgate}
C {lab_pin.sym} 780 630 0 0 {name=l47 lab=cell2}
C {lab_pin.sym} 780 600 0 0 {name=l48 lab=vdd}
T {4 units for bit 2, about 0.5 uA each at the
base's density} 800 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 0 0 0 {name=MS2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l49 lab=cell2}
C {lab_pin.sym} 1120 0 0 0 {name=l50 lab=fineb2}
C {lab_pin.sym} 1160 30 0 0 {name=l51 lab=vring}
C {lab_pin.sym} 1160 0 0 0 {name=l52 lab=vdd}
T {steers bit 2 into the rail. 0.42 um drops under
40 mV at the bit's current, so the units keep
their headroom} 1180 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 200 0 0 {name=MD2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 0 {name=l53 lab=cell2}
C {lab_pin.sym} 1120 200 0 0 {name=l54 lab=fine2}
C {lab_pin.sym} 1160 230 0 0 {name=l55 lab=dummy}
C {lab_pin.sym} 1160 200 0 0 {name=l56 lab=vdd}
T {steers bit 2 into the dummy, the same size as
MS2 so the cell node sees the same switch either
way} 1180 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 400 0 0 {name=MIP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 370 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 1120 400 0 0 {name=l58 lab=fine2}
C {lab_pin.sym} 1160 430 0 0 {name=l59 lab=fineb2}
C {lab_pin.sym} 1160 400 0 0 {name=l60 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 1180 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=MIN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l61 lab=fineb2}
C {lab_pin.sym} 1120 600 0 0 {name=l62 lab=fine2}
C {lab_pin.sym} 1160 630 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1160 600 0 0 {name=l64 lab=vss}
T {code inverter, half the pull-up's width} 1180 566 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 0 0 0 {name=MU3 L=2.0 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 -30 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1500 0 0 0 {name=l66 lab=pgate}
C {lab_pin.sym} 1540 30 0 0 {name=l67 lab=cell3}
C {lab_pin.sym} 1540 0 0 0 {name=l68 lab=vdd}
T {8 units for bit 3, about 0.5 uA each at the
base's density} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 200 0 0 {name=MS3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 170 0 0 {name=l69 lab=cell3}
C {lab_pin.sym} 1500 200 0 0 {name=l70 lab=fineb3}
C {lab_pin.sym} 1540 230 0 0 {name=l71 lab=vring}
C {lab_pin.sym} 1540 200 0 0 {name=l72 lab=vdd}
T {steers bit 3 into the rail. 0.5 um drops under
40 mV at the bit's current, so the units keep
their headroom} 1560 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 400 0 0 {name=MD3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 370 0 0 {name=l73 lab=cell3}
C {lab_pin.sym} 1500 400 0 0 {name=l74 lab=fine3}
C {lab_pin.sym} 1540 430 0 0 {name=l75 lab=dummy}
C {lab_pin.sym} 1540 400 0 0 {name=l76 lab=vdd}
T {steers bit 3 into the dummy, the same size as
MS3 so the cell node sees the same switch either
way} 1560 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1520 600 0 0 {name=MIP3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1540 570 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1500 600 0 0 {name=l78 lab=fine3}
C {lab_pin.sym} 1540 630 0 0 {name=l79 lab=fineb3}
C {lab_pin.sym} 1540 600 0 0 {name=l80 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 1560 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=MIN3 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l81 lab=fineb3}
C {lab_pin.sym} 1880 0 0 0 {name=l82 lab=fine3}
C {lab_pin.sym} 1920 30 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1920 0 0 0 {name=l84 lab=vss}
T {code inverter, half the pull-up's width} 1940 -34 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 200 0 0 {name=MU4 L=2.0 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1880 200 0 0 {name=l86 lab=pgate}
C {lab_pin.sym} 1920 230 0 0 {name=l87 lab=cell4}
C {lab_pin.sym} 1920 200 0 0 {name=l88 lab=vdd}
T {16 units for bit 4, about 0.5 uA each at the
base's density} 1940 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=MS4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l89 lab=cell4}
C {lab_pin.sym} 1880 400 0 0 {name=l90 lab=fineb4}
C {lab_pin.sym} 1920 430 0 0 {name=l91 lab=vring}
C {lab_pin.sym} 1920 400 0 0 {name=l92 lab=vdd}
T {steers bit 4 into the rail. 1 um drops under 40
mV at the bit's current, so the units keep their
headroom} 1940 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=MD4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l93 lab=cell4}
C {lab_pin.sym} 1880 600 0 0 {name=l94 lab=fine4}
C {lab_pin.sym} 1920 630 0 0 {name=l95 lab=dummy}
C {lab_pin.sym} 1920 600 0 0 {name=l96 lab=vdd}
T {steers bit 4 into the dummy, the same size as
MS4 so the cell node sees the same switch either
way} 1940 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 0 0 0 {name=MIP4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 -30 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2260 0 0 0 {name=l98 lab=fine4}
C {lab_pin.sym} 2300 30 0 0 {name=l99 lab=fineb4}
C {lab_pin.sym} 2300 0 0 0 {name=l100 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 2320 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2280 200 0 0 {name=MIN4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 170 0 0 {name=l101 lab=fineb4}
C {lab_pin.sym} 2260 200 0 0 {name=l102 lab=fine4}
C {lab_pin.sym} 2300 230 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2300 200 0 0 {name=l104 lab=vss}
T {code inverter, half the pull-up's width} 2320 166 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 400 0 0 {name=MU5 L=2.0 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 2260 400 0 0 {name=l106 lab=pgate}
C {lab_pin.sym} 2300 430 0 0 {name=l107 lab=cell5}
C {lab_pin.sym} 2300 400 0 0 {name=l108 lab=vdd}
T {32 units for bit 5, about 0.5 uA each at the
base's density} 2320 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2280 600 0 0 {name=MS5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=l109 lab=cell5}
C {lab_pin.sym} 2260 600 0 0 {name=l110 lab=fineb5}
C {lab_pin.sym} 2300 630 0 0 {name=l111 lab=vring}
C {lab_pin.sym} 2300 600 0 0 {name=l112 lab=vdd}
T {steers bit 5 into the rail. 2 um drops under 40
mV at the bit's current, so the units keep their
headroom} 2320 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 0 0 0 {name=MD5 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 0 {name=l113 lab=cell5}
C {lab_pin.sym} 2640 0 0 0 {name=l114 lab=fine5}
C {lab_pin.sym} 2680 30 0 0 {name=l115 lab=dummy}
C {lab_pin.sym} 2680 0 0 0 {name=l116 lab=vdd}
T {steers bit 5 into the dummy, the same size as
MS5 so the cell node sees the same switch either
way} 2700 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 200 0 0 {name=MIP5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 170 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 2640 200 0 0 {name=l118 lab=fine5}
C {lab_pin.sym} 2680 230 0 0 {name=l119 lab=fineb5}
C {lab_pin.sym} 2680 200 0 0 {name=l120 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 2700 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2660 400 0 0 {name=MIN5 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 370 0 0 {name=l121 lab=fineb5}
C {lab_pin.sym} 2640 400 0 0 {name=l122 lab=fine5}
C {lab_pin.sym} 2680 430 0 0 {name=l123 lab=vss}
C {lab_pin.sym} 2680 400 0 0 {name=l124 lab=vss}
T {code inverter, half the pull-up's width} 2700 366 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2660 600 0 0 {name=MU6 L=2.0 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 570 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 2640 600 0 0 {name=l126 lab=pgate}
C {lab_pin.sym} 2680 630 0 0 {name=l127 lab=cell6}
C {lab_pin.sym} 2680 600 0 0 {name=l128 lab=vdd}
T {64 units for bit 6, about 0.5 uA each at the
base's density} 2700 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 0 0 0 {name=MS6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 -30 0 0 {name=l129 lab=cell6}
C {lab_pin.sym} 3020 0 0 0 {name=l130 lab=fineb6}
C {lab_pin.sym} 3060 30 0 0 {name=l131 lab=vring}
C {lab_pin.sym} 3060 0 0 0 {name=l132 lab=vdd}
T {steers bit 6 into the rail. 4 um drops under 40
mV at the bit's current, so the units keep their
headroom} 3080 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 200 0 0 {name=MD6 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 170 0 0 {name=l133 lab=cell6}
C {lab_pin.sym} 3020 200 0 0 {name=l134 lab=fine6}
C {lab_pin.sym} 3060 230 0 0 {name=l135 lab=dummy}
C {lab_pin.sym} 3060 200 0 0 {name=l136 lab=vdd}
T {steers bit 6 into the dummy, the same size as
MS6 so the cell node sees the same switch either
way} 3080 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 400 0 0 {name=MIP6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 370 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 3020 400 0 0 {name=l138 lab=fine6}
C {lab_pin.sym} 3060 430 0 0 {name=l139 lab=fineb6}
C {lab_pin.sym} 3060 400 0 0 {name=l140 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 3080 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 600 0 0 {name=MIN6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 570 0 0 {name=l141 lab=fineb6}
C {lab_pin.sym} 3020 600 0 0 {name=l142 lab=fine6}
C {lab_pin.sym} 3060 630 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 3060 600 0 0 {name=l144 lab=vss}
T {code inverter, half the pull-up's width} 3080 566 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 0 0 0 {name=MU7 L=2.0 W=0.42 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 3400 0 0 0 {name=l146 lab=pgate}
C {lab_pin.sym} 3440 30 0 0 {name=l147 lab=cell7}
C {lab_pin.sym} 3440 0 0 0 {name=l148 lab=vdd}
T {128 units for bit 7, about 0.5 uA each at the
base's density} 3460 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 200 0 0 {name=MS7 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 170 0 0 {name=l149 lab=cell7}
C {lab_pin.sym} 3400 200 0 0 {name=l150 lab=fineb7}
C {lab_pin.sym} 3440 230 0 0 {name=l151 lab=vring}
C {lab_pin.sym} 3440 200 0 0 {name=l152 lab=vdd}
T {steers bit 7 into the rail. 8 um drops under 40
mV at the bit's current, so the units keep their
headroom} 3460 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 400 0 0 {name=MD7 L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 370 0 0 {name=l153 lab=cell7}
C {lab_pin.sym} 3400 400 0 0 {name=l154 lab=fine7}
C {lab_pin.sym} 3440 430 0 0 {name=l155 lab=dummy}
C {lab_pin.sym} 3440 400 0 0 {name=l156 lab=vdd}
T {steers bit 7 into the dummy, the same size as
MS7 so the cell node sees the same switch either
way} 3460 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3420 600 0 0 {name=MIP7 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 570 0 0 {name=l157 lab=vdd}
C {lab_pin.sym} 3400 600 0 0 {name=l158 lab=fine7}
C {lab_pin.sym} 3440 630 0 0 {name=l159 lab=fineb7}
C {lab_pin.sym} 3440 600 0 0 {name=l160 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 3460 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 0 0 0 {name=MIN7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 -30 0 0 {name=l161 lab=fineb7}
C {lab_pin.sym} 3780 0 0 0 {name=l162 lab=fine7}
C {lab_pin.sym} 3820 30 0 0 {name=l163 lab=vss}
C {lab_pin.sym} 3820 0 0 0 {name=l164 lab=vss}
T {code inverter, half the pull-up's width} 3840 -34 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 200 0 0 {name=MU8 L=2.0 W=0.42 nf=1 mult=256 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 170 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 3780 200 0 0 {name=l166 lab=pgate}
C {lab_pin.sym} 3820 230 0 0 {name=l167 lab=cell8}
C {lab_pin.sym} 3820 200 0 0 {name=l168 lab=vdd}
T {256 units for bit 8, about 0.5 uA each at the
base's density} 3840 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 400 0 0 {name=MS8 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 370 0 0 {name=l169 lab=cell8}
C {lab_pin.sym} 3780 400 0 0 {name=l170 lab=fineb8}
C {lab_pin.sym} 3820 430 0 0 {name=l171 lab=vring}
C {lab_pin.sym} 3820 400 0 0 {name=l172 lab=vdd}
T {steers bit 8 into the rail. 16 um drops under 40
mV at the bit's current, so the units keep their
headroom} 3840 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 600 0 0 {name=MD8 L=0.15 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3820 570 0 0 {name=l173 lab=cell8}
C {lab_pin.sym} 3780 600 0 0 {name=l174 lab=fine8}
C {lab_pin.sym} 3820 630 0 0 {name=l175 lab=dummy}
C {lab_pin.sym} 3820 600 0 0 {name=l176 lab=vdd}
T {steers bit 8 into the dummy, the same size as
MS8 so the cell node sees the same switch either
way} 3840 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4180 0 0 0 {name=MIP8 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4200 -30 0 0 {name=l177 lab=vdd}
C {lab_pin.sym} 4160 0 0 0 {name=l178 lab=fine8}
C {lab_pin.sym} 4200 30 0 0 {name=l179 lab=fineb8}
C {lab_pin.sym} 4200 0 0 0 {name=l180 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 4220 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4180 200 0 0 {name=MIN8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4200 170 0 0 {name=l181 lab=fineb8}
C {lab_pin.sym} 4160 200 0 0 {name=l182 lab=fine8}
C {lab_pin.sym} 4200 230 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 4200 200 0 0 {name=l184 lab=vss}
T {code inverter, half the pull-up's width} 4220 166 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4180 400 0 0 {name=MU9 L=2.0 W=0.42 nf=1 mult=512 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4200 370 0 0 {name=l185 lab=vdd}
C {lab_pin.sym} 4160 400 0 0 {name=l186 lab=pgate}
C {lab_pin.sym} 4200 430 0 0 {name=l187 lab=cell9}
C {lab_pin.sym} 4200 400 0 0 {name=l188 lab=vdd}
T {512 units for bit 9, about 0.5 uA each at the
base's density} 4220 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4180 600 0 0 {name=MS9 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4200 570 0 0 {name=l189 lab=cell9}
C {lab_pin.sym} 4160 600 0 0 {name=l190 lab=fineb9}
C {lab_pin.sym} 4200 630 0 0 {name=l191 lab=vring}
C {lab_pin.sym} 4200 600 0 0 {name=l192 lab=vdd}
T {steers bit 9 into the rail. 32 um drops under 40
mV at the bit's current, so the units keep their
headroom} 4220 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 0 0 0 {name=MD9 L=0.15 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 -30 0 0 {name=l193 lab=cell9}
C {lab_pin.sym} 4540 0 0 0 {name=l194 lab=fine9}
C {lab_pin.sym} 4580 30 0 0 {name=l195 lab=dummy}
C {lab_pin.sym} 4580 0 0 0 {name=l196 lab=vdd}
T {steers bit 9 into the dummy, the same size as
MS9 so the cell node sees the same switch either
way} 4600 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 200 0 0 {name=MIP9 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 170 0 0 {name=l197 lab=vdd}
C {lab_pin.sym} 4540 200 0 0 {name=l198 lab=fine9}
C {lab_pin.sym} 4580 230 0 0 {name=l199 lab=fineb9}
C {lab_pin.sym} 4580 200 0 0 {name=l200 lab=vdd}
T {code inverter, minimum length for a fast edge on
MS's gate} 4600 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4560 400 0 0 {name=MIN9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 370 0 0 {name=l201 lab=fineb9}
C {lab_pin.sym} 4540 400 0 0 {name=l202 lab=fine9}
C {lab_pin.sym} 4580 430 0 0 {name=l203 lab=vss}
C {lab_pin.sym} 4580 400 0 0 {name=l204 lab=vss}
T {code inverter, half the pull-up's width} 4600 366 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4560 600 0 0 {name=MDP L=0.5 W=40.0 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4580 570 0 0 {name=l205 lab=dummy}
C {lab_pin.sym} 4540 600 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 4580 630 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 4580 600 0 0 {name=l208 lab=dummy}
T {dummy load, a pfet diode that tracks the ring's
pull-ups. At 40 um it sits near the rail at the
DAC's mid current, and its slope makes the units
left on it pull pgate down about as much as the
rail's rise pulls it up through the other units
at a code step} 4600 486 0 0 0.2 0.2 {}
