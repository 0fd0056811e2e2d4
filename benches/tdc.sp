TDC bench: refrx, pfd, bias, tdc_core and tdc_count through calibration, set-point and sample walks
.include spice/refrx.spice
.include spice/pfd.spice
.include spice/bias.spice
.include spice/tdc_core.spice
.include spice/tdc_count.spice

.param vdd=1.8

Vdd vdd 0 {vdd}
Vtdc vdd_tdc 0 {vdd}
Vss vss 0 0

* reference, sample intervals T_ref + k x 150 ps and T_ref + k x 35 ps in the walks
Vref ref_src 0 pwl(
+ 0.0000n 0 44.5000n 0 45.5000n {vdd} 54.5000n {vdd} 55.5000n 0 64.6500n 0 65.6500n {vdd} 74.6500n {vdd}
+ 75.6500n 0 84.9500n 0 85.9500n {vdd} 94.9500n {vdd} 95.9500n 0 105.4000n 0 106.4000n {vdd}
+ 115.4000n {vdd} 116.4000n 0 126.0000n 0 127.0000n {vdd} 136.0000n {vdd} 137.0000n 0 146.7500n 0
+ 147.7500n {vdd} 156.7500n {vdd} 157.7500n 0 167.6500n 0 168.6500n {vdd} 177.6500n {vdd} 178.6500n 0
+ 188.7000n 0 189.7000n {vdd} 198.7000n {vdd} 199.7000n 0 209.9000n 0 210.9000n {vdd} 219.9000n {vdd}
+ 220.9000n 0 231.2500n 0 232.2500n {vdd} 241.2500n {vdd} 242.2500n 0 252.7500n 0 253.7500n {vdd}
+ 262.7500n {vdd} 263.7500n 0 274.4000n 0 275.4000n {vdd} 284.4000n {vdd} 285.4000n 0 296.2000n 0
+ 297.2000n {vdd} 306.2000n {vdd} 307.2000n 0 316.2000n 0 317.2000n {vdd} 326.2000n {vdd} 327.2000n 0
+ 336.2000n 0 337.2000n {vdd} 346.2000n {vdd} 347.2000n 0 356.2000n 0 357.2000n {vdd} 366.2000n {vdd}
+ 367.2000n 0 376.2000n 0 377.2000n {vdd} 386.2000n {vdd} 387.2000n 0 396.2000n 0 397.2000n {vdd}
+ 406.2000n {vdd} 407.2000n 0 416.2000n 0 417.2000n {vdd} 426.2000n {vdd} 427.2000n 0 436.2000n 0
+ 437.2000n {vdd} 446.2000n {vdd} 447.2000n 0 456.2000n 0 457.2000n {vdd} 466.2000n {vdd} 467.2000n 0
+ 476.2000n 0 477.2000n {vdd} 486.2000n {vdd} 487.2000n 0 496.2000n 0 497.2000n {vdd} 506.2000n {vdd}
+ 507.2000n 0 516.2000n 0 517.2000n {vdd} 526.2000n {vdd} 527.2000n 0 536.2000n 0 537.2000n {vdd}
+ 546.2000n {vdd} 547.2000n 0 556.2000n 0 557.2000n {vdd} 566.2000n {vdd} 567.2000n 0 576.2000n 0
+ 577.2000n {vdd} 586.2000n {vdd} 587.2000n 0 596.2000n 0 597.2000n {vdd} 606.2000n {vdd} 607.2000n 0
+ 616.2000n 0 617.2000n {vdd} 626.2000n {vdd} 627.2000n 0 636.2000n 0 637.2000n {vdd} 646.2000n {vdd}
+ 647.2000n 0 656.2000n 0 657.2000n {vdd} 666.2000n {vdd} 667.2000n 0 676.2000n 0 677.2000n {vdd}
+ 686.2000n {vdd} 687.2000n 0 696.2000n 0 697.2000n {vdd} 706.2000n {vdd} 707.2000n 0 716.2000n 0
+ 717.2000n {vdd} 726.2000n {vdd} 727.2000n 0 736.2000n 0 737.2000n {vdd} 746.2000n {vdd} 747.2000n 0
+ 756.2000n 0 757.2000n {vdd} 766.2000n {vdd} 767.2000n 0 776.2000n 0 777.2000n {vdd} 786.2000n {vdd}
+ 787.2000n 0 796.2350n 0 797.2350n {vdd} 806.2350n {vdd} 807.2350n 0 816.3050n 0 817.3050n {vdd}
+ 826.3050n {vdd} 827.3050n 0 836.4100n 0 837.4100n {vdd} 846.4100n {vdd} 847.4100n 0 856.5500n 0
+ 857.5500n {vdd} 866.5500n {vdd} 867.5500n 0 876.7250n 0 877.7250n {vdd} 886.7250n {vdd} 887.7250n 0
+ 896.9350n 0 897.9350n {vdd} 906.9350n {vdd} 907.9350n 0 917.1800n 0 918.1800n {vdd} 927.1800n {vdd}
+ 928.1800n 0 937.4600n 0 938.4600n {vdd} 947.4600n {vdd} 948.4600n 0 957.7750n 0 958.7750n {vdd}
+ 967.7750n {vdd} 968.7750n 0 978.1250n 0 979.1250n {vdd} 988.1250n {vdd} 989.1250n 0 998.5100n 0
+ 999.5100n {vdd} 1008.5100n {vdd} 1009.5100n 0)
Rref ref_src ref_in 50
Cpad ref_in vss 2p
Xrx ref_in ref vdd vss refrx

* divider, present only through the set-point and the divider-first cycles
Vdiv div_src 0 pwl(
+ 0.0000n 0 537.4725n 0 537.5725n {vdd} 542.4725n {vdd} 542.5725n 0 557.4725n 0 557.5725n {vdd}
+ 562.4725n {vdd} 562.5725n 0 577.4725n 0 577.5725n {vdd} 582.4725n {vdd} 582.5725n 0 597.4725n 0
+ 597.5725n {vdd} 602.4725n {vdd} 602.5725n 0 617.4725n 0 617.5725n {vdd} 622.4725n {vdd} 622.5725n 0
+ 637.4725n 0 637.5725n {vdd} 642.4725n {vdd} 642.5725n 0 657.4725n 0 657.5725n {vdd} 662.4725n {vdd}
+ 662.5725n 0 677.4725n 0 677.5725n {vdd} 682.4725n {vdd} 682.5725n 0 696.1600n 0 696.2600n {vdd}
+ 701.1600n {vdd} 701.2600n 0 716.1600n 0 716.2600n {vdd} 721.1600n {vdd} 721.2600n 0 737.0600n 0
+ 737.1600n {vdd} 742.0600n {vdd} 742.1600n 0 757.0600n 0 757.1600n {vdd} 762.0600n {vdd} 762.1600n 0)
Xdiv div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* calibration controls from the logic
Vslow slow_src 0 pwl(
+ 0.0000n {vdd} 406.7000n {vdd} 406.8000n 0)
Xslow slow_src vss vss vdd vdd cal_slow sky130_fd_sc_hd__buf_2
Vfast fast_src 0 pwl(
+ 0.0000n 0 406.7000n 0 406.8000n {vdd} 526.7000n {vdd} 526.8000n 0 766.7000n 0 766.8000n {vdd})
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
+ 0.0000n 0 286.7000n 0 286.7010n 1 406.7000n 1 406.7010n 2 526.7000n 2 526.7010n 3 686.7000n 3
+ 686.7010n 4 766.7000n 4 766.7010n 5)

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
save v(ref) v(segment) v(win) v(sgn) v(div) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(cnta0) v(cnta1) v(cnta2) v(cnta3) v(cnta4) v(cnta5) v(cnta6)
+ v(cntb0) v(cntb1) v(cntb2) v(cntb3) v(cntb4) v(cntb5) v(cntb6)
+ v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6)
+ i(Vtdc) v(vdd)
tran 10p 1010.010n 0 50p uic
wrdata tdc_words.txt v(ref) v(segment) v(win) v(sgn) v(div)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(cnta0) v(cnta1) v(cnta2) v(cnta3) v(cnta4) v(cnta5) v(cnta6)
+ v(cntb0) v(cntb1) v(cntb2) v(cntb3) v(cntb4) v(cntb5) v(cntb6)
+ v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6)
+ i(Vtdc) v(vdd)
.endc
.end
