v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=ibias}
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
C {opin.sym} -400 440 0 0 {name=p12 lab=pbias}
C {opin.sym} -400 480 0 0 {name=p13 lab=nbias}
C {iopin.sym} -400 520 0 0 {name=p14 lab=vdd}
C {iopin.sym} -400 560 0 0 {name=p15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M1 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vdd}
T {ibias diode, 4 units} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M2 L=1 W=4 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l6 lab=nref}
C {lab_pin.sym} 280 -200 0 0 {name=l7 lab=ibias}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vdd}
T {20 uA to nref} 340 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M3 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l9 lab=nref}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=nref}
C {lab_pin.sym} 320 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l12 lab=vss}
T {nref diode} 340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M4 L=1 W=4 nf=1 mult=12 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=pbias}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {240 uA base current} 640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5 L=0.3 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 620 -170 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 580 -200 0 0 {name=l19 lab=pbias}
C {lab_pin.sym} 620 -200 0 0 {name=l20 lab=vdd}
T {pbias diode, ring at 16x} 640 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M6 L=0.3 W=11.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 920 -170 0 0 {name=l22 lab=nbias}
C {lab_pin.sym} 880 -200 0 0 {name=l23 lab=pbias}
C {lab_pin.sym} 920 -200 0 0 {name=l24 lab=vdd}
T {copy to nbias} 940 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M7 L=0.3 W=5.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l25 lab=nbias}
C {lab_pin.sym} 880 0 0 0 {name=l26 lab=nbias}
C {lab_pin.sym} 920 30 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l28 lab=vss}
T {nbias diode, ring at 16x} 940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=M8 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 1220 -170 0 0 {name=l30 lab=nfine}
C {lab_pin.sym} 1180 -200 0 0 {name=l31 lab=ibias}
C {lab_pin.sym} 1220 -200 0 0 {name=l32 lab=vdd}
T {5 uA to the DAC} 1240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M9 L=1 W=0.42 nf=1 mult=44 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l33 lab=nfine}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=nfine}
C {lab_pin.sym} 1220 30 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1220 0 0 0 {name=l36 lab=vss}
T {44 units, 114 nA LSB} 1240 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -180 0 0 {name=l37 lab=pbias}
C {lab_pin.sym} 1480 -150 0 0 {name=l38 lab=fine0}
C {lab_pin.sym} 1520 -120 0 0 {name=l39 lab=dac0}
C {lab_pin.sym} 1520 -150 0 0 {name=l40 lab=vss}
T {bit switch} 1540 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l41 lab=dac0}
C {lab_pin.sym} 1480 0 0 0 {name=l42 lab=nfine}
C {lab_pin.sym} 1520 30 0 0 {name=l43 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l44 lab=vss}
T {DAC bit, 1x unit} 1540 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -150 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -180 0 0 {name=l45 lab=pbias}
C {lab_pin.sym} 1780 -150 0 0 {name=l46 lab=fine1}
C {lab_pin.sym} 1820 -120 0 0 {name=l47 lab=dac1}
C {lab_pin.sym} 1820 -150 0 0 {name=l48 lab=vss}
T {bit switch} 1840 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=M13 L=1 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l49 lab=dac1}
C {lab_pin.sym} 1780 0 0 0 {name=l50 lab=nfine}
C {lab_pin.sym} 1820 30 0 0 {name=l51 lab=vss}
C {lab_pin.sym} 1820 0 0 0 {name=l52 lab=vss}
T {DAC bit, 2x unit} 1840 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -150 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -180 0 0 {name=l53 lab=pbias}
C {lab_pin.sym} 2080 -150 0 0 {name=l54 lab=fine2}
C {lab_pin.sym} 2120 -120 0 0 {name=l55 lab=dac2}
C {lab_pin.sym} 2120 -150 0 0 {name=l56 lab=vss}
T {bit switch} 2140 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M15 L=1 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l57 lab=dac2}
C {lab_pin.sym} 2080 0 0 0 {name=l58 lab=nfine}
C {lab_pin.sym} 2120 30 0 0 {name=l59 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l60 lab=vss}
T {DAC bit, 4x unit} 2140 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -150 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -180 0 0 {name=l61 lab=pbias}
C {lab_pin.sym} 2380 -150 0 0 {name=l62 lab=fine3}
C {lab_pin.sym} 2420 -120 0 0 {name=l63 lab=dac3}
C {lab_pin.sym} 2420 -150 0 0 {name=l64 lab=vss}
T {bit switch} 2440 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M17 L=1 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l65 lab=dac3}
C {lab_pin.sym} 2380 0 0 0 {name=l66 lab=nfine}
C {lab_pin.sym} 2420 30 0 0 {name=l67 lab=vss}
C {lab_pin.sym} 2420 0 0 0 {name=l68 lab=vss}
T {DAC bit, 8x unit} 2440 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -150 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -180 0 0 {name=l69 lab=pbias}
C {lab_pin.sym} 2680 -150 0 0 {name=l70 lab=fine4}
C {lab_pin.sym} 2720 -120 0 0 {name=l71 lab=dac4}
C {lab_pin.sym} 2720 -150 0 0 {name=l72 lab=vss}
T {bit switch} 2740 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 0 0 0 {name=M19 L=1 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -30 0 0 {name=l73 lab=dac4}
C {lab_pin.sym} 2680 0 0 0 {name=l74 lab=nfine}
C {lab_pin.sym} 2720 30 0 0 {name=l75 lab=vss}
C {lab_pin.sym} 2720 0 0 0 {name=l76 lab=vss}
T {DAC bit, 16x unit} 2740 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -150 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -180 0 0 {name=l77 lab=pbias}
C {lab_pin.sym} 2980 -150 0 0 {name=l78 lab=fine5}
C {lab_pin.sym} 3020 -120 0 0 {name=l79 lab=dac5}
C {lab_pin.sym} 3020 -150 0 0 {name=l80 lab=vss}
T {bit switch} 3040 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=M21 L=1 W=0.42 nf=1 mult=32 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l81 lab=dac5}
C {lab_pin.sym} 2980 0 0 0 {name=l82 lab=nfine}
C {lab_pin.sym} 3020 30 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 3020 0 0 0 {name=l84 lab=vss}
T {DAC bit, 32x unit} 3040 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -150 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -180 0 0 {name=l85 lab=pbias}
C {lab_pin.sym} 3280 -150 0 0 {name=l86 lab=fine6}
C {lab_pin.sym} 3320 -120 0 0 {name=l87 lab=dac6}
C {lab_pin.sym} 3320 -150 0 0 {name=l88 lab=vss}
T {bit switch} 3340 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3300 0 0 0 {name=M23 L=1 W=0.42 nf=1 mult=64 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3320 -30 0 0 {name=l89 lab=dac6}
C {lab_pin.sym} 3280 0 0 0 {name=l90 lab=nfine}
C {lab_pin.sym} 3320 30 0 0 {name=l91 lab=vss}
C {lab_pin.sym} 3320 0 0 0 {name=l92 lab=vss}
T {DAC bit, 64x unit} 3340 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -150 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -180 0 0 {name=l93 lab=pbias}
C {lab_pin.sym} 3580 -150 0 0 {name=l94 lab=fine7}
C {lab_pin.sym} 3620 -120 0 0 {name=l95 lab=dac7}
C {lab_pin.sym} 3620 -150 0 0 {name=l96 lab=vss}
T {bit switch} 3640 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M25 L=1 W=0.42 nf=1 mult=128 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l97 lab=dac7}
C {lab_pin.sym} 3580 0 0 0 {name=l98 lab=nfine}
C {lab_pin.sym} 3620 30 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 3620 0 0 0 {name=l100 lab=vss}
T {DAC bit, 128x unit} 3640 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 -150 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -180 0 0 {name=l101 lab=pbias}
C {lab_pin.sym} 3880 -150 0 0 {name=l102 lab=fine8}
C {lab_pin.sym} 3920 -120 0 0 {name=l103 lab=dac8}
C {lab_pin.sym} 3920 -150 0 0 {name=l104 lab=vss}
T {bit switch} 3940 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3900 0 0 0 {name=M27 L=1 W=0.42 nf=1 mult=256 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3920 -30 0 0 {name=l105 lab=dac8}
C {lab_pin.sym} 3880 0 0 0 {name=l106 lab=nfine}
C {lab_pin.sym} 3920 30 0 0 {name=l107 lab=vss}
C {lab_pin.sym} 3920 0 0 0 {name=l108 lab=vss}
T {DAC bit, 256x unit} 3940 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 -150 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -180 0 0 {name=l109 lab=pbias}
C {lab_pin.sym} 4180 -150 0 0 {name=l110 lab=fine9}
C {lab_pin.sym} 4220 -120 0 0 {name=l111 lab=dac9}
C {lab_pin.sym} 4220 -150 0 0 {name=l112 lab=vss}
T {bit switch} 4240 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 0 0 0 {name=M29 L=1 W=0.42 nf=1 mult=512 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 -30 0 0 {name=l113 lab=dac9}
C {lab_pin.sym} 4180 0 0 0 {name=l114 lab=nfine}
C {lab_pin.sym} 4220 30 0 0 {name=l115 lab=vss}
C {lab_pin.sym} 4220 0 0 0 {name=l116 lab=vss}
T {DAC bit, 512x unit} 4240 -50 0 0 0.2 0.2 {}
