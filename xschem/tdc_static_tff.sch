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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {0.64: fast ckb, so qn falls about as soon as it
rises} 40 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP1 L=0.15 W=1.28 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 130 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 160 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 20 190 0 0 {name=l7 lab=ckb}
C {lab_pin.sym} 20 160 0 0 {name=l8 lab=vdd}
T {1.28: twice MN1, so ckb rises as fast as it
falls} 40 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 -30 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 320 0 0 0 {name=l10 lab=qn}
C {lab_pin.sym} 360 30 0 0 {name=l11 lab=p1}
C {lab_pin.sym} 360 0 0 0 {name=l12 lab=vdd}
T {0.84, stacked, twice MN2 and MN3: m1 settles
within half a clock period} 380 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 160 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 130 0 0 {name=l13 lab=p1}
C {lab_pin.sym} 320 160 0 0 {name=l14 lab=clk}
C {lab_pin.sym} 360 190 0 0 {name=l15 lab=m1}
C {lab_pin.sym} 360 160 0 0 {name=l16 lab=vdd}
T {0.84, stacked, twice MN2 and MN3: m1 settles
within half a clock period} 380 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 320 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 290 0 0 {name=l17 lab=m1}
C {lab_pin.sym} 320 320 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 360 350 0 0 {name=l19 lab=n1}
C {lab_pin.sym} 360 320 0 0 {name=l20 lab=vss}
T {0.42, minimum: m1 has half a clock period to
settle} 380 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 480 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 450 0 0 {name=l21 lab=n1}
C {lab_pin.sym} 320 480 0 0 {name=l22 lab=qn}
C {lab_pin.sym} 360 510 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 360 480 0 0 {name=l24 lab=vss}
T {0.42, minimum: m1 has half a clock period to
settle} 380 416 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 640 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 610 0 0 {name=l25 lab=m2}
C {lab_pin.sym} 320 640 0 0 {name=l26 lab=m1}
C {lab_pin.sym} 360 670 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 360 640 0 0 {name=l28 lab=vss}
T {0.42, minimum: drives only the keeper's two
gates} 380 576 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 800 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 770 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l30 lab=m1}
C {lab_pin.sym} 360 830 0 0 {name=l31 lab=m2}
C {lab_pin.sym} 360 800 0 0 {name=l32 lab=vdd}
T {0.42, minimum: drives only the keeper's two
gates} 380 736 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 0 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 660 0 0 0 {name=l34 lab=m2}
C {lab_pin.sym} 700 30 0 0 {name=l35 lab=p2}
C {lab_pin.sym} 700 0 0 0 {name=l36 lab=vdd}
T {0.42, minimum: clocked off while m1 is written,
only beats leakage at 125 C} 720 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 680 160 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 130 0 0 {name=l37 lab=p2}
C {lab_pin.sym} 660 160 0 0 {name=l38 lab=ckb}
C {lab_pin.sym} 700 190 0 0 {name=l39 lab=m1}
C {lab_pin.sym} 700 160 0 0 {name=l40 lab=vdd}
T {0.42, minimum: clocked off while m1 is written,
only beats leakage at 125 C} 720 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 320 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l41 lab=m1}
C {lab_pin.sym} 660 320 0 0 {name=l42 lab=clk}
C {lab_pin.sym} 700 350 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 700 320 0 0 {name=l44 lab=vss}
T {0.42, minimum: clocked off while m1 is written,
only beats leakage at 125 C} 720 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 480 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 450 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 660 480 0 0 {name=l46 lab=m2}
C {lab_pin.sym} 700 510 0 0 {name=l47 lab=vss}
C {lab_pin.sym} 700 480 0 0 {name=l48 lab=vss}
T {0.42, minimum: clocked off while m1 is written,
only beats leakage at 125 C} 720 416 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 0 0 0 {name=MP7 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1000 0 0 0 {name=l50 lab=m1}
C {lab_pin.sym} 1040 30 0 0 {name=l51 lab=p3}
C {lab_pin.sym} 1040 0 0 0 {name=l52 lab=vdd}
T {2.0, stacked: s1 rises fast, so qn falls within
50 ps of a carry at tt} 1060 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1020 160 0 0 {name=MP8 L=0.15 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 130 0 0 {name=l53 lab=p3}
C {lab_pin.sym} 1000 160 0 0 {name=l54 lab=ckb}
C {lab_pin.sym} 1040 190 0 0 {name=l55 lab=s1}
C {lab_pin.sym} 1040 160 0 0 {name=l56 lab=vdd}
T {2.0, stacked: s1 rises fast, so qn falls within
50 ps of a carry at tt} 1060 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 320 0 0 {name=MN7 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 290 0 0 {name=l57 lab=s1}
C {lab_pin.sym} 1000 320 0 0 {name=l58 lab=clk}
C {lab_pin.sym} 1040 350 0 0 {name=l59 lab=n3}
C {lab_pin.sym} 1040 320 0 0 {name=l60 lab=vss}
T {0.84, carry path: the stacked pair is as fast as
one 0.42} 1060 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 480 0 0 {name=MN8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 450 0 0 {name=l61 lab=n3}
C {lab_pin.sym} 1000 480 0 0 {name=l62 lab=m1}
C {lab_pin.sym} 1040 510 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1040 480 0 0 {name=l64 lab=vss}
T {0.84, carry path: the stacked pair is as fast as
one 0.42} 1060 416 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 0 0 0 {name=MN9 L=0.15 W=0.64 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l65 lab=qn}
C {lab_pin.sym} 1340 0 0 0 {name=l66 lab=s1}
C {lab_pin.sym} 1380 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 1380 0 0 0 {name=l68 lab=vss}
T {0.64: lowers qn into about 12 fF of next-stage
gates and wire} 1400 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 160 0 0 {name=MP9 L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 130 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1340 160 0 0 {name=l70 lab=s1}
C {lab_pin.sym} 1380 190 0 0 {name=l71 lab=qn}
C {lab_pin.sym} 1380 160 0 0 {name=l72 lab=vdd}
T {1.5: the carry edge into the same 12 fF, 0.13 ns
a stage at tt} 1400 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=MP10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -30 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1680 0 0 0 {name=l74 lab=qn}
C {lab_pin.sym} 1720 30 0 0 {name=l75 lab=p4}
C {lab_pin.sym} 1720 0 0 0 {name=l76 lab=vdd}
T {0.42, minimum: clocked off while s1 is written,
only beats leakage at 125 C} 1740 -64 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 160 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 130 0 0 {name=l77 lab=p4}
C {lab_pin.sym} 1680 160 0 0 {name=l78 lab=clk}
C {lab_pin.sym} 1720 190 0 0 {name=l79 lab=s1}
C {lab_pin.sym} 1720 160 0 0 {name=l80 lab=vdd}
T {0.42, minimum: clocked off while s1 is written,
only beats leakage at 125 C} 1740 96 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 320 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 290 0 0 {name=l81 lab=s1}
C {lab_pin.sym} 1680 320 0 0 {name=l82 lab=ckb}
C {lab_pin.sym} 1720 350 0 0 {name=l83 lab=n4}
C {lab_pin.sym} 1720 320 0 0 {name=l84 lab=vss}
T {0.42, minimum: clocked off while s1 is written,
only beats leakage at 125 C} 1740 256 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 480 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 450 0 0 {name=l85 lab=n4}
C {lab_pin.sym} 1680 480 0 0 {name=l86 lab=qn}
C {lab_pin.sym} 1720 510 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 1720 480 0 0 {name=l88 lab=vss}
T {0.42, minimum: clocked off while s1 is written,
only beats leakage at 125 C} 1740 416 0 0 0.2 0.2 {}
