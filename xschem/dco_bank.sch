v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=node}
C {ipin.sym} -400 40 0 0 {name=p2 lab=sel4}
C {ipin.sym} -400 80 0 0 {name=p3 lab=sel3}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sel2}
C {ipin.sym} -400 160 0 0 {name=p5 lab=sel1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=sel0}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=3.2 L=3.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=node}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bot0}
T {unit capacitor, 3.2 um square of MIM, 22.4 fF
at tt. One unit moves the ring by 2 to 3% near
600 to 800 MHz, about a seventh of the fine
span, so adjacent bands overlap by about 80%} 40 -66 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l3 lab=bot0}
C {lab_pin.sym} -20 200 0 0 {name=l4 lab=sel0}
C {lab_pin.sym} 20 230 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l6 lab=vss}
T {switch, 2.8 um for 340 ohms at tt (370 at ss).
The closed unit's RC is then 8 ps, under 1% of
the 800 MHz period, so it loads the ring fully.
Open, its drain adds 1.7 fF at a plate held at
vdd (2.3 fF at 0.27 V), and the open unit
leaves 2.0 fF on the ring node} 40 102 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=R1 L=27 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 0 {name=l7 lab=bot0}
C {lab_pin.sym} 0 430 0 0 {name=l8 lab=hold0}
C {lab_pin.sym} -20 400 0 0 {name=l9 lab=vss}
T {plate hold, 0.35/27 xhigh poly, 200 kOhm at tt
(230 kOhm at ss). With the unit's 24 fF the time
constant is 5 ns, so an open plate is within
10 mV of vdd 25 ns after a band change.
200 kOhm is 20 times the unit's reactance at
800 MHz, so the open capacitor stays open and the
ring node loses only about 4 uS a unit. R1 sits on
the plate to keep MH1's junction and overlap off it} 40 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MH1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l11 lab=sel0}
C {lab_pin.sym} 20 630 0 0 {name=l12 lab=hold0}
C {lab_pin.sym} 20 600 0 0 {name=l13 lab=vdd}
T {hold switch, minimum size, on only while sel0 is
low and M1 is off. Its 10 kOhm adds 5% to R1.
The plate is held at vdd, where M1's drain junction
is reverse-biased hardest and has its lowest
capacitance. The plate swings 0.6 to 0.7 V either
side of vdd, and its only junction is M1's n+ drain,
so nothing on it is forward-biased. A long pfet in
place of R1 would put its on channel, about 6 fF,
on the plate and triple the open unit's load} 40 454 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 0 0 0 {name=C2 model=cap_mim_m3_1 W=3.2 L=3.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 500 -30 0 0 {name=l14 lab=node}
C {lab_pin.sym} 500 30 0 0 {name=l15 lab=bot1}
T {2 units for band1} 540 -18 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M2 L=0.15 W=2.8 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 0 {name=l16 lab=bot1}
C {lab_pin.sym} 480 200 0 0 {name=l17 lab=sel1}
C {lab_pin.sym} 520 230 0 0 {name=l18 lab=vss}
C {lab_pin.sym} 520 200 0 0 {name=l19 lab=vss}
T {switch, 2 units of M1 so the RC stays 8 ps} 540 182 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 500 400 0 0 {name=R2 L=13.5 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 500 370 0 0 {name=l20 lab=bot1}
C {lab_pin.sym} 500 430 0 0 {name=l21 lab=hold1}
C {lab_pin.sym} 480 400 0 0 {name=l22 lab=vss}
T {plate hold, half of R1's length for twice the
capacitance, so the time constant stays 5 ns} 540 366 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MH2 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 480 600 0 0 {name=l24 lab=sel1}
C {lab_pin.sym} 520 630 0 0 {name=l25 lab=hold1}
C {lab_pin.sym} 520 600 0 0 {name=l26 lab=vdd}
T {hold switch, 2 units of MH1 to match R2} 540 582 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 0 0 0 {name=C3 model=cap_mim_m3_1 W=3.2 L=3.2 MF=4 spiceprefix=X}
C {lab_pin.sym} 1000 -30 0 0 {name=l27 lab=node}
C {lab_pin.sym} 1000 30 0 0 {name=l28 lab=bot2}
T {4 units for band2} 1040 -18 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M3 L=0.15 W=2.8 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l29 lab=bot2}
C {lab_pin.sym} 980 200 0 0 {name=l30 lab=sel2}
C {lab_pin.sym} 1020 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1020 200 0 0 {name=l32 lab=vss}
T {switch, 4 units of M1 so the RC stays 8 ps} 1040 182 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1000 400 0 0 {name=R3 L=6.75 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 370 0 0 {name=l33 lab=bot2}
C {lab_pin.sym} 1000 430 0 0 {name=l34 lab=hold2}
C {lab_pin.sym} 980 400 0 0 {name=l35 lab=vss}
T {plate hold, a quarter of R1's length for 4 units} 1040 382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MH3 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l37 lab=sel2}
C {lab_pin.sym} 1020 630 0 0 {name=l38 lab=hold2}
C {lab_pin.sym} 1020 600 0 0 {name=l39 lab=vdd}
T {hold switch, 4 units of MH1 to match R3} 1040 582 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C4 model=cap_mim_m3_1 W=3.2 L=3.2 MF=8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 0 {name=l40 lab=node}
C {lab_pin.sym} 1500 30 0 0 {name=l41 lab=bot3}
T {8 units for band3} 1540 -18 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M4 L=0.15 W=2.8 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l42 lab=bot3}
C {lab_pin.sym} 1480 200 0 0 {name=l43 lab=sel3}
C {lab_pin.sym} 1520 230 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1520 200 0 0 {name=l45 lab=vss}
T {switch, 8 units of M1 so the RC stays 8 ps} 1540 182 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1500 400 0 0 {name=R4 L=3.38 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 370 0 0 {name=l46 lab=bot3}
C {lab_pin.sym} 1500 430 0 0 {name=l47 lab=hold3}
C {lab_pin.sym} 1480 400 0 0 {name=l48 lab=vss}
T {plate hold, an eighth of R1's length for 8 units} 1540 382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MH4 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1480 600 0 0 {name=l50 lab=sel3}
C {lab_pin.sym} 1520 630 0 0 {name=l51 lab=hold3}
C {lab_pin.sym} 1520 600 0 0 {name=l52 lab=vdd}
T {hold switch, 8 units of MH1 to match R4} 1540 582 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C5 model=cap_mim_m3_1 W=3.2 L=3.2 MF=16 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l53 lab=node}
C {lab_pin.sym} 2000 30 0 0 {name=l54 lab=bot4}
T {16 units for band4} 2040 -18 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M5 L=0.15 W=2.8 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 0 {name=l55 lab=bot4}
C {lab_pin.sym} 1980 200 0 0 {name=l56 lab=sel4}
C {lab_pin.sym} 2020 230 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 2020 200 0 0 {name=l58 lab=vss}
T {switch, 16 units of M1 so the RC stays 8 ps} 2040 182 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2000 400 0 0 {name=R5 L=1.69 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2000 370 0 0 {name=l59 lab=bot4}
C {lab_pin.sym} 2000 430 0 0 {name=l60 lab=hold4}
C {lab_pin.sym} 1980 400 0 0 {name=l61 lab=vss}
T {plate hold, a sixteenth of R1's length for 16 units} 2040 382 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MH5 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l63 lab=sel4}
C {lab_pin.sym} 2020 630 0 0 {name=l64 lab=hold4}
C {lab_pin.sym} 2020 600 0 0 {name=l65 lab=vdd}
T {hold switch, 16 units of MH1 to match R5} 2040 582 0 0 0.2 0.2 {}
