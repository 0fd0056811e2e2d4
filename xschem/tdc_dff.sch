v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=d}
C {ipin.sym} -300 40 0 0 {name=p2 lab=clk}
C {opin.sym} -300 80 0 0 {name=p3 lab=q}
C {opin.sym} -300 120 0 0 {name=p4 lab=qn}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l1 lab=c1}
C {lab_pin.sym} 220 30 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l3 lab=clk}
C {lab_pin.sym} 220 0 0 0 {name=l4 lab=vss}
T {local clock} 260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 620 30 0 0 {name=l6 lab=c1}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=clk}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=c2}
C {lab_pin.sym} 1020 30 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 980 0 0 0 {name=l11 lab=c1}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1420 30 0 0 {name=l14 lab=c2}
C {lab_pin.sym} 1380 0 0 0 {name=l15 lab=c1}
C {lab_pin.sym} 1420 0 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l17 lab=d}
C {lab_pin.sym} 220 330 0 0 {name=l18 lab=m}
C {lab_pin.sym} 180 300 0 0 {name=l19 lab=c1}
C {lab_pin.sym} 220 300 0 0 {name=l20 lab=vss}
T {master input} 260 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 270 0 0 {name=l21 lab=d}
C {lab_pin.sym} 620 330 0 0 {name=l22 lab=m}
C {lab_pin.sym} 580 300 0 0 {name=l23 lab=c2}
C {lab_pin.sym} 620 300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l25 lab=mb}
C {lab_pin.sym} 1020 330 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 980 300 0 0 {name=l27 lab=m}
C {lab_pin.sym} 1020 300 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1420 330 0 0 {name=l30 lab=mb}
C {lab_pin.sym} 1380 300 0 0 {name=l31 lab=m}
C {lab_pin.sym} 1420 300 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN5 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 570 0 0 {name=l33 lab=mf}
C {lab_pin.sym} 220 630 0 0 {name=l34 lab=vss}
C {lab_pin.sym} 180 600 0 0 {name=l35 lab=mb}
C {lab_pin.sym} 220 600 0 0 {name=l36 lab=vss}
T {weak keeper} 260 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MP5 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 620 630 0 0 {name=l38 lab=mf}
C {lab_pin.sym} 580 600 0 0 {name=l39 lab=mb}
C {lab_pin.sym} 620 600 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l41 lab=mf}
C {lab_pin.sym} 1020 630 0 0 {name=l42 lab=m}
C {lab_pin.sym} 980 600 0 0 {name=l43 lab=c2}
C {lab_pin.sym} 1020 600 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 600 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l45 lab=mf}
C {lab_pin.sym} 1420 630 0 0 {name=l46 lab=m}
C {lab_pin.sym} 1380 600 0 0 {name=l47 lab=c1}
C {lab_pin.sym} 1420 600 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 900 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 870 0 0 {name=l49 lab=mb}
C {lab_pin.sym} 220 930 0 0 {name=l50 lab=s}
C {lab_pin.sym} 180 900 0 0 {name=l51 lab=c2}
C {lab_pin.sym} 220 900 0 0 {name=l52 lab=vss}
T {slave input} 260 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 870 0 0 {name=l53 lab=mb}
C {lab_pin.sym} 620 930 0 0 {name=l54 lab=s}
C {lab_pin.sym} 580 900 0 0 {name=l55 lab=c1}
C {lab_pin.sym} 620 900 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 870 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1020 930 0 0 {name=l58 lab=vss}
C {lab_pin.sym} 980 900 0 0 {name=l59 lab=s}
C {lab_pin.sym} 1020 900 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 900 0 0 {name=MP8 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 1420 930 0 0 {name=l62 lab=q}
C {lab_pin.sym} 1380 900 0 0 {name=l63 lab=s}
C {lab_pin.sym} 1420 900 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1200 0 0 {name=MN9 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1170 0 0 {name=l65 lab=sf}
C {lab_pin.sym} 220 1230 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 180 1200 0 0 {name=l67 lab=q}
C {lab_pin.sym} 220 1200 0 0 {name=l68 lab=vss}
T {weak keeper} 260 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP9 L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 620 1230 0 0 {name=l70 lab=sf}
C {lab_pin.sym} 580 1200 0 0 {name=l71 lab=q}
C {lab_pin.sym} 620 1200 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 0 {name=l73 lab=sf}
C {lab_pin.sym} 1020 1230 0 0 {name=l74 lab=s}
C {lab_pin.sym} 980 1200 0 0 {name=l75 lab=c1}
C {lab_pin.sym} 1020 1200 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 1200 0 0 {name=MP10 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=l77 lab=sf}
C {lab_pin.sym} 1420 1230 0 0 {name=l78 lab=s}
C {lab_pin.sym} 1380 1200 0 0 {name=l79 lab=c2}
C {lab_pin.sym} 1420 1200 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 1500 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1470 0 0 {name=l81 lab=qn}
C {lab_pin.sym} 220 1530 0 0 {name=l82 lab=vss}
C {lab_pin.sym} 180 1500 0 0 {name=l83 lab=q}
C {lab_pin.sym} 220 1500 0 0 {name=l84 lab=vss}
T {complement output} 260 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=MP11 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1470 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 620 1530 0 0 {name=l86 lab=qn}
C {lab_pin.sym} 580 1500 0 0 {name=l87 lab=q}
C {lab_pin.sym} 620 1500 0 0 {name=l88 lab=vdd}
