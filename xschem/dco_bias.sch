v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {ipin.sym} -400 40 0 0 {name=p2 lab=filt_fast}
C {opin.sym} -400 80 0 0 {name=p3 lab=pbias}
C {opin.sym} -400 120 0 0 {name=p4 lab=pgate}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {diode for the bias block's 20 uA, four units of
4/1 as before} 40 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M2 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 20 230 0 0 {name=l7 lab=nref}
C {lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {1:1 copy into nref, the same units as M1} 40 166 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l9 lab=nref}
C {lab_pin.sym} -20 400 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 20 430 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l12 lab=vss}
T {nref diode at 20 uA, L = 1 um for flicker} 40 366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M4 L=1 W=4 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l13 lab=msink}
C {lab_pin.sym} -20 600 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 20 630 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l16 lab=vss}
T {two units of M3, 40 uA, so that M5 is a whole
number (80) of source units} 40 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 0 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=pbias}
C {lab_pin.sym} 360 0 0 0 {name=l18 lab=vdd}
C {lab_pin.sym} 400 30 0 0 {name=l19 lab=msink}
C {lab_pin.sym} 400 0 0 0 {name=l20 lab=vss}
T {always on, one unit of M11, so M4 and M10 see
the same drain voltage and the replica's density
matches the main diode's} 420 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 200 0 0 {name=M5 L=2.0 W=0.42 nf=1 mult=80 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 170 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 360 200 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 400 230 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 400 200 0 0 {name=l24 lab=vdd}
T {main diode, 80 of the source's 0.42/2 units at
40 uA: the ring's density, so pbias is the gate
voltage that the source units need} 420 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 380 400 0 0 {name=R1 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 380 370 0 0 {name=l25 lab=pbias}
C {lab_pin.sym} 380 430 0 0 {name=l26 lab=pgate}
C {lab_pin.sym} 360 400 0 0 {name=l27 lab=vss}
T {gate filter, 0.35/175 xhigh poly, 1.3 MOhm at
tt. With pgate's 60 pF the corner is near 2 kHz,
and R1's own noise is filtered by the same RC} 420 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 380 600 0 0 {name=MC1 L=5 W=20 nf=1 mult=48 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 400 570 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 360 600 0 0 {name=l29 lab=pgate}
C {lab_pin.sym} 400 630 0 0 {name=l30 lab=vdd}
C {lab_pin.sym} 400 600 0 0 {name=l31 lab=vdd}
T {filter capacitor, 48 x 20/5 (4,800 um2) of gate
to vdd, so pgate follows the supply as the
sources' gate-source voltage needs. Its size
keeps the charge that a code step couples in
through the sources' drains to about 1% of the
step} 420 486 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 0 0 0 {name=M6 L=0.15 W=8.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -30 0 0 {name=l32 lab=pgate}
C {lab_pin.sym} 740 0 0 0 {name=l33 lab=filt_fast}
C {lab_pin.sym} 780 30 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 780 0 0 0 {name=l35 lab=pbias}
T {shorts R1 while filt_fast is high. 8 um lets the
replica settle pgate's 60 pF well inside the
start step. M6 and M7 sit in their own p-well
over deep n-well, tied to pbias: their n+ on
pgate then has no voltage across it and leaks
nothing through R1, where a p-well at vss
leaked 0.2 nA at 125 C, five codes} 800 -136 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 200 0 0 {name=M7 L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 170 0 0 {name=l36 lab=pgate}
C {lab_pin.sym} 740 200 0 0 {name=l37 lab=filt_fastb}
C {lab_pin.sym} 780 230 0 0 {name=l38 lab=pgate}
C {lab_pin.sym} 780 200 0 0 {name=l39 lab=pbias}
T {half of M6 with source and drain on pgate,
driven the other way: it takes up M6's channel
charge when filt_fast falls. In M6's p-well} 800 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 760 400 0 0 {name=M8 L=2.0 W=0.42 nf=1 mult=1200 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 370 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 740 400 0 0 {name=l41 lab=rep}
C {lab_pin.sym} 780 430 0 0 {name=l42 lab=rep}
C {lab_pin.sym} 780 400 0 0 {name=l43 lab=vdd}
T {replica diode, 1,200 units, 15 times M5 at the
same density, so pbias keeps its voltage in fast
mode} 800 334 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 760 600 0 0 {name=M9 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l44 lab=rep}
C {lab_pin.sym} 740 600 0 0 {name=l45 lab=rep_on}
C {lab_pin.sym} 780 630 0 0 {name=l46 lab=pbias}
C {lab_pin.sym} 780 600 0 0 {name=l47 lab=vss}
T {joins the replica to pbias while rep_on is
high. It sits on pbias's side, so only M6 and M7
touch pgate} 800 534 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=M10 L=1 W=4 nf=1 mult=30 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 -30 0 0 {name=l48 lab=rsink}
C {lab_pin.sym} 1120 0 0 0 {name=l49 lab=ngate}
C {lab_pin.sym} 1160 30 0 0 {name=l50 lab=vss}
C {lab_pin.sym} 1160 0 0 0 {name=l51 lab=vss}
T {replica sink, 30 units of M3 for 600 uA, 15
times M4. It is turned off at its gate (ngate)} 1180 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=15 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 170 0 0 {name=l52 lab=rep}
C {lab_pin.sym} 1120 200 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 1160 230 0 0 {name=l54 lab=rsink}
C {lab_pin.sym} 1160 200 0 0 {name=l55 lab=vss}
T {always on, 15 units of M14, so both sinks
drop the same voltage at the same density} 1180 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1140 400 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 370 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1120 400 0 0 {name=l57 lab=filt_fast}
C {lab_pin.sym} 1160 430 0 0 {name=l58 lab=filt_fastb}
C {lab_pin.sym} 1160 400 0 0 {name=l59 lab=vdd}
T {filt_fast inverter for M7 and the NOR} 1180 366 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 600 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 570 0 0 {name=l60 lab=filt_fastb}
C {lab_pin.sym} 1120 600 0 0 {name=l61 lab=filt_fast}
C {lab_pin.sym} 1160 630 0 0 {name=l62 lab=vss}
C {lab_pin.sym} 1160 600 0 0 {name=l63 lab=vss}
T {filt_fast inverter for M7 and the NOR} 1180 566 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1520 0 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=60e-12 perim=32e-6 spiceprefix=X}
C {lab_pin.sym} 1520 30 0 0 {name=l64 lab=pbias}
C {lab_pin.sym} 1520 -30 0 0 {name=l65 lab=vdd}
T {M6 and M7's p-well to its deep n-well at vdd,
10 by 6 um. Its leakage goes into pbias, which
the 40 uA diode holds, and is the same in fast
and slow mode} 1560 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1900 0 0 0 {name=R2 L=175 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l66 lab=filt_fast}
C {lab_pin.sym} 1900 30 0 0 {name=l67 lab=delay}
C {lab_pin.sym} 1880 0 0 0 {name=l68 lab=vss}
T {replica one-shot: filt_fast through R2 into
MC2. 0.35/175 xhigh poly, as R1: with MC2 the
replica lets go 0.42 to 0.71 us after filt_fast
rises over corners, after its slew} 1940 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MC2 L=10 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1880 200 0 0 {name=l70 lab=delay}
C {lab_pin.sym} 1920 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1920 200 0 0 {name=l72 lab=vss}
T {one-shot capacitor, nfet gate 10/10, about
0.9 pF once delay is above its threshold} 1940 134 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 400 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 370 0 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1880 400 0 0 {name=l74 lab=filt_fastb}
C {lab_pin.sym} 1920 430 0 0 {name=l75 lab=norp}
C {lab_pin.sym} 1920 400 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 600 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 570 0 0 {name=l77 lab=norp}
C {lab_pin.sym} 1880 600 0 0 {name=l78 lab=delay}
C {lab_pin.sym} 1920 630 0 0 {name=l79 lab=rep_nor}
C {lab_pin.sym} 1920 600 0 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2280 400 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 370 0 0 {name=l81 lab=rep_nor}
C {lab_pin.sym} 2260 400 0 0 {name=l82 lab=filt_fastb}
C {lab_pin.sym} 2300 430 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 2300 400 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 600 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2300 570 0 0 {name=l85 lab=rep_nor}
C {lab_pin.sym} 2260 600 0 0 {name=l86 lab=delay}
C {lab_pin.sym} 2300 630 0 0 {name=l87 lab=vss}
C {lab_pin.sym} 2300 600 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 0 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 -30 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 2640 0 0 0 {name=l90 lab=rep_nor}
C {lab_pin.sym} 2680 30 0 0 {name=l91 lab=rep_off}
C {lab_pin.sym} 2680 0 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 200 0 0 {name=M20 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 170 0 0 {name=l93 lab=rep_off}
C {lab_pin.sym} 2640 200 0 0 {name=l94 lab=rep_nor}
C {lab_pin.sym} 2680 230 0 0 {name=l95 lab=vss}
C {lab_pin.sym} 2680 200 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2660 400 0 0 {name=M21 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 370 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 2640 400 0 0 {name=l98 lab=rep_off}
C {lab_pin.sym} 2680 430 0 0 {name=l99 lab=rep_on}
C {lab_pin.sym} 2680 400 0 0 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2660 600 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2680 570 0 0 {name=l101 lab=rep_on}
C {lab_pin.sym} 2640 600 0 0 {name=l102 lab=rep_off}
C {lab_pin.sym} 2680 630 0 0 {name=l103 lab=vss}
C {lab_pin.sym} 2680 600 0 0 {name=l104 lab=vss}
T {two inverters sharpen the NOR's slow edge into
rep_on, which drives M9 alone. The second is
2/1 um for M9's 4 um gate} 2700 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3040 0 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 -30 0 0 {name=l105 lab=vdd}
C {lab_pin.sym} 3020 0 0 0 {name=l106 lab=rep_on}
C {lab_pin.sym} 3060 30 0 0 {name=l107 lab=rep_onb}
C {lab_pin.sym} 3060 0 0 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3040 200 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 170 0 0 {name=l109 lab=rep_onb}
C {lab_pin.sym} 3020 200 0 0 {name=l110 lab=rep_on}
C {lab_pin.sym} 3060 230 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 3060 200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3040 400 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 370 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 3020 400 0 0 {name=l114 lab=rep_onb}
C {lab_pin.sym} 3060 430 0 0 {name=l115 lab=rep_sink}
C {lab_pin.sym} 3060 400 0 0 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3040 600 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 570 0 0 {name=l117 lab=rep_sink}
C {lab_pin.sym} 3020 600 0 0 {name=l118 lab=rep_onb}
C {lab_pin.sym} 3060 630 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 3060 600 0 0 {name=l120 lab=vss}
T {rep_sink, rep_on buffered by minimum inverters,
so the sink lets go only after M9 has opened} 3080 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3420 0 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 -30 0 0 {name=l121 lab=ngate}
C {lab_pin.sym} 3400 0 0 0 {name=l122 lab=rep_sink}
C {lab_pin.sym} 3440 30 0 0 {name=l123 lab=nref}
C {lab_pin.sym} 3440 0 0 0 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3420 200 0 0 {name=M28 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 170 0 0 {name=l125 lab=ngate}
C {lab_pin.sym} 3400 200 0 0 {name=l126 lab=rep_sinkb}
C {lab_pin.sym} 3440 230 0 0 {name=l127 lab=vss}
C {lab_pin.sym} 3440 200 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3420 400 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 370 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 3400 400 0 0 {name=l130 lab=rep_sink}
C {lab_pin.sym} 3440 430 0 0 {name=l131 lab=rep_sinkb}
C {lab_pin.sym} 3440 400 0 0 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3420 600 0 0 {name=M30 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3440 570 0 0 {name=l133 lab=rep_sinkb}
C {lab_pin.sym} 3400 600 0 0 {name=l134 lab=rep_sink}
C {lab_pin.sym} 3440 630 0 0 {name=l135 lab=vss}
C {lab_pin.sym} 3440 600 0 0 {name=l136 lab=vss}
T {M27 joins M10's gate to nref, and M28 grounds
it once M27 has opened. M27 at 1 um charges M10's
gate in a few ns; M28 is minimum. Cutting M10's drain
instead took it into triode, and its channel
charge pulled nref down and M4's current with it,
which pushed pgate up by about 40 codes} 3460 -50 0 0 0.2 0.2 {}
T {a NOR of filt_fastb and delay: the replica
drives pbias from filt_fast's rise until delay
crosses the NOR's threshold. The series pfets are
twice the inverters' 1 um} 1940 334 0 0 0.2 0.2 {}
