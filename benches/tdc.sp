TDC bench: refrx, bias, pfd, tdc_core and tdc_count through calibration, set-point and a divider lead
.include spice/refrx.spice
.include spice/pfd.spice
.include spice/bias.spice
.include spice/tdc_core.spice
.include spice/tdc_count.spice

.param vdd=1.8

Vdd vdd 0 {vdd}
Vtdc vdd_tdc 0 {vdd}
Vss vss 0 0

* Reference. The first reads come 5 to 10 ns apart, which walks the sample across the ring
* states so that the bank offset is learned within four reads at any B from 14 to 24.
Vref ref_src 0 pwl(
+ 0.0000n 0 44.5000n 0 45.5000n {vdd} 47.0000n {vdd} 48.0000n 0 49.5000n 0 50.5000n {vdd} 52.5000n {vdd}
+ 53.5000n 0 55.0000n 0 56.0000n {vdd} 57.5000n {vdd} 58.5000n 0 60.0000n 0 61.0000n {vdd} 67.5000n {vdd}
+ 68.5000n 0 70.0000n 0 71.0000n {vdd} 80.0000n {vdd} 81.0000n 0 90.0000n 0 91.0000n {vdd} 100.0000n {vdd}
+ 101.0000n 0 110.0000n 0 111.0000n {vdd} 120.0000n {vdd} 121.0000n 0 130.0000n 0 131.0000n {vdd} 140.0000n {vdd}
+ 141.0000n 0 150.0000n 0 151.0000n {vdd} 160.0000n {vdd} 161.0000n 0 170.0000n 0 171.0000n {vdd} 180.0000n {vdd}
+ 181.0000n 0 190.0000n 0 191.0000n {vdd} 200.0000n {vdd} 201.0000n 0 210.0000n 0 211.0000n {vdd} 220.0000n {vdd}
+ 221.0000n 0 230.0000n 0 231.0000n {vdd} 240.0000n {vdd} 241.0000n 0 250.0000n 0 251.0000n {vdd} 260.0000n {vdd}
+ 261.0000n 0 270.0000n 0 271.0000n {vdd} 277.5000n {vdd} 278.5000n 0 280.0000n 0 281.0000n {vdd} 290.0000n {vdd}
+ 291.0000n 0 300.0000n 0 301.0000n {vdd} 303.0000n {vdd} 304.0000n 0)
Rref ref_src ref_in 50
Cpad ref_in vss 2p
Xrx ref_in ref vdd vss refrx

* Divider, 312.5 ps after the reference at the PFD and then 100 ps ahead of it. It runs through the
* slow calibration too, where cal_slow holds the window shut, so the PFD is clear when that ends.
Vdiv div_src 0 pwl(
+ 0.0000n 0 91.2725n 0 91.3725n {vdd} 96.2725n {vdd} 96.3725n 0 111.2725n 0 111.3725n {vdd} 116.2725n {vdd}
+ 116.3725n 0 131.2725n 0 131.3725n {vdd} 136.2725n {vdd} 136.3725n 0 151.2725n 0 151.3725n {vdd} 156.2725n {vdd}
+ 156.3725n 0 171.2725n 0 171.3725n {vdd} 176.2725n {vdd} 176.3725n 0 191.2725n 0 191.3725n {vdd} 196.2725n {vdd}
+ 196.3725n 0 211.2725n 0 211.3725n {vdd} 216.2725n {vdd} 216.3725n 0 231.2725n 0 231.3725n {vdd} 236.2725n {vdd}
+ 236.3725n 0 251.2725n 0 251.3725n {vdd} 256.2725n {vdd} 256.3725n 0 271.2725n 0 271.3725n {vdd} 276.2725n {vdd}
+ 276.3725n 0 281.2725n 0 281.3725n {vdd} 286.2725n {vdd} 286.3725n 0 300.8600n 0 300.9600n {vdd} 305.8600n {vdd}
+ 305.9600n 0)
Xdiv div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* Calibration controls from the logic, switched at the falling reference edge. The fast reads
* come 10 ns apart, which is enough for G_full and saves half the fast-mode run.
Vslow slow_src 0 pwl(0 {vdd} 140.0000n {vdd} 140.1000n 0)
Xslow slow_src vss vss vdd vdd cal_slow sky130_fd_sc_hd__buf_2
Vfast fast_src 0 pwl(0 0 260.0000n 0 260.1000n {vdd} 285.0000n {vdd} 285.1000n 0)
Xfast fast_src vss vss vdd vdd cal_fast sky130_fd_sc_hd__buf_2

* bias, with the DCO's input as a pfet diode
Xbias ibias_dco ibias_tdc vdd vss bias
Xdcoload ibias_dco ibias_dco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5

Xpfd ref div cal_fast cal_slow win sgn_raw vdd vss pfd
Xcore win ibias_tdc ref ph6 ph5 ph4 ph3 ph2 ph1 ph0 qa0 qb0 vdd_tdc vss tdc_core
Xcount qa0 qb0 ref sgn_raw cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0
+ cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 sgn vdd_tdc vss tdc_count

* segment number, a marker for the post script only
Vsegment segment 0 pwl(
+ 0.0000n 0 80.0000n 0 80.0010n 1 140.0000n 1 140.0010n 2 260.0000n 2 260.0010n 3 290.0000n 3
+ 290.0010n 4)

* logic flop inputs
Cph0 ph0 vss 2f
Cph1 ph1 vss 2f
Cph2 ph2 vss 2f
Cph3 ph3 vss 2f
Cph4 ph4 vss 2f
Cph5 ph5 vss 2f
Cph6 ph6 vss 2f
Ccnta0 cnta0 vss 2f
Ccnta1 cnta1 vss 2f
Ccnta2 cnta2 vss 2f
Ccnta3 cnta3 vss 2f
Ccnta4 cnta4 vss 2f
Ccnta5 cnta5 vss 2f
Ccnta6 cnta6 vss 2f
Ccntb0 cntb0 vss 2f
Ccntb1 cntb1 vss 2f
Ccntb2 cntb2 vss 2f
Ccntb3 cntb3 vss 2f
Ccntb4 cntb4 vss 2f
Ccntb5 cntb5 vss 2f
Ccntb6 cntb6 vss 2f
Csgn sgn vss 2f

* The ring must start from a defined state; a symmetric ring can sit at its midpoint in simulation.
.ic v(xcore.x0)=0
.option method=trap klu

.control
set num_threads=1
save v(ref) v(segment) v(sgn) v(div) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(cnta0) v(cnta1) v(cnta2) v(cnta3) v(cnta4) v(cnta5) v(cnta6)
+ v(cntb0) v(cntb1) v(cntb2) v(cntb3) v(cntb4) v(cntb5) v(cntb6)
+ v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6)
* the loop bench uses the same 40 ps maximum step
tran 10p 305.0n 0 40p uic
wrdata tdc_words.txt v(ref) v(segment) v(sgn) v(div) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(cnta0) v(cnta1) v(cnta2) v(cnta3) v(cnta4) v(cnta5) v(cnta6)
+ v(cntb0) v(cntb1) v(cntb2) v(cntb3) v(cntb4) v(cntb5) v(cntb6)
+ v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6)
.endc
.end
