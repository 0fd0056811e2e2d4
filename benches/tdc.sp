TDC bench: slow and fast calibration, set-point window and sample walk
.include spice/tdc_core.spice
.include spice/tdc_count.spice

.param vdd=1.8

Vdd vdd 0 {vdd}
Vss vss 0 0
Vdrv vdrv 0 {vdd}

* reference bias stand-in, about 20 uA at tt
Vbias ibias ibias_r 0
Xrbias ibias_r vss vss sky130_fd_pr__res_high_po_0p35 L=24 mult=1

* sample clock, walks with intervals T_ref + 300 ps and T_ref + 45 ps
Vsample sample_src 0 pwl(
+ 0.0000n {vdd} 2.9700n {vdd} 3.0300n 0 12.9700n 0 13.0300n {vdd} 22.9700n {vdd} 23.0300n 0
+ 32.9700n 0 33.0300n {vdd} 42.9700n {vdd} 43.0300n 0 52.9700n 0 53.0300n {vdd} 62.9700n {vdd}
+ 63.0300n 0 72.9700n 0 73.0300n {vdd} 82.9700n {vdd} 83.0300n 0 92.9700n 0 93.0300n {vdd} 102.9700n {vdd}
+ 103.0300n 0 112.9700n 0 113.0300n {vdd} 122.9700n {vdd} 123.0300n 0 132.9700n 0 133.0300n {vdd}
+ 142.9700n {vdd} 143.0300n 0 152.9700n 0 153.0300n {vdd} 162.9700n {vdd} 163.0300n 0 172.9700n 0
+ 173.0300n {vdd} 182.9700n {vdd} 183.0300n 0 192.9700n 0 193.0300n {vdd} 202.9700n {vdd} 203.0300n 0
+ 212.9700n 0 213.0300n {vdd} 222.9700n {vdd} 223.0300n 0 232.9700n 0 233.0300n {vdd} 242.9700n {vdd}
+ 243.0300n 0 252.9700n 0 253.0300n {vdd} 262.9700n {vdd} 263.0300n 0 272.9700n 0 273.0300n {vdd}
+ 282.9700n {vdd} 283.0300n 0 292.9700n 0 293.0300n {vdd} 302.9700n {vdd} 303.0300n 0 312.9700n 0
+ 313.0300n {vdd} 322.9700n {vdd} 323.0300n 0 332.9700n 0 333.0300n {vdd} 342.9700n {vdd} 343.0300n 0
+ 352.9700n 0 353.0300n {vdd} 362.9700n {vdd} 363.0300n 0 372.9700n 0 373.0300n {vdd} 382.9700n {vdd}
+ 383.0300n 0 392.9700n 0 393.0300n {vdd} 402.9700n {vdd} 403.0300n 0 412.9700n 0 413.0300n {vdd}
+ 422.9700n {vdd} 423.0300n 0 432.9700n 0 433.0300n {vdd} 442.9700n {vdd} 443.0300n 0 452.9700n 0
+ 453.0300n {vdd} 462.9700n {vdd} 463.0300n 0 472.9700n 0 473.0300n {vdd} 482.9700n {vdd} 483.0300n 0
+ 492.9700n 0 493.0300n {vdd} 502.9700n {vdd} 503.0300n 0 512.9700n 0 513.0300n {vdd} 522.9700n {vdd}
+ 523.0300n 0 532.9700n 0 533.0300n {vdd} 543.2700n {vdd} 543.3300n 0 553.2700n 0 553.3300n {vdd}
+ 563.5700n {vdd} 563.6300n 0 573.5700n 0 573.6300n {vdd} 583.8700n {vdd} 583.9300n 0 593.8700n 0
+ 593.9300n {vdd} 604.1700n {vdd} 604.2300n 0 614.1700n 0 614.2300n {vdd} 624.4700n {vdd} 624.5300n 0
+ 634.4700n 0 634.5300n {vdd} 644.7700n {vdd} 644.8300n 0 654.7700n 0 654.8300n {vdd} 665.0700n {vdd}
+ 665.1300n 0 675.0700n 0 675.1300n {vdd} 685.3700n {vdd} 685.4300n 0 695.3700n 0 695.4300n {vdd}
+ 705.4150n {vdd} 705.4750n 0 715.4150n 0 715.4750n {vdd} 725.4600n {vdd} 725.5200n 0 735.4600n 0
+ 735.5200n {vdd} 745.5050n {vdd} 745.5650n 0 755.5050n 0 755.5650n {vdd} 765.5500n {vdd} 765.6100n 0
+ 775.5500n 0 775.6100n {vdd} 785.5950n {vdd} 785.6550n 0 795.5950n 0 795.6550n {vdd} 805.6400n {vdd}
+ 805.7000n 0 815.6400n 0 815.7000n {vdd} 825.6850n {vdd} 825.7450n 0 835.6850n 0 835.7450n {vdd})
Rsample sample_src sample_in 50
Xsample sample_in vss vss vdrv vdrv sample sky130_fd_sc_hd__inv_2

* window, held low, held high, set-point, low through the slow walk and high through the fast walk
Vwin win_src 0 pwl(
+ 0.0000n {vdd} 203.1700n {vdd} 203.2300n 0 363.2825n 0 363.3425n {vdd} 382.9700n {vdd} 383.0300n 0
+ 383.2825n 0 383.3425n {vdd} 402.9700n {vdd} 403.0300n 0 403.2825n 0 403.3425n {vdd} 422.9700n {vdd}
+ 423.0300n 0 423.2825n 0 423.3425n {vdd} 442.9700n {vdd} 443.0300n 0 443.2825n 0 443.3425n {vdd}
+ 462.9700n {vdd} 463.0300n 0 463.2825n 0 463.3425n {vdd} 482.9700n {vdd} 483.0300n 0 483.2825n 0
+ 483.3425n {vdd} 502.9700n {vdd} 503.0300n 0 503.2825n 0 503.3425n {vdd} 682.3700n {vdd} 682.4300n 0
+ 836.8850n 0 836.9450n {vdd})
Rwin win_src win_in 50
Xwin win_in vss vss vdrv vdrv win sky130_fd_sc_hd__inv_2

* sign input held low, so sgn must read 0
Vsgn sgn_src 0 {vdd}
Rsgn sgn_src sgn_in 50
Xsgn sgn_in vss vss vdrv vdrv sgn_raw sky130_fd_sc_hd__inv_2

* segment number, a marker for the post script only
Vsegment segment 0 pwl(
+ 0.0000n 0 2.0000n 0 2.0010n 0 22.0000n 0 22.0010n 0 42.0000n 0 42.0010n 1 62.0000n 1 62.0010n 1
+ 82.0000n 1 82.0010n 1 102.0000n 1 102.0010n 1 122.0000n 1 122.0010n 1 142.0000n 1 142.0010n 1
+ 162.0000n 1 162.0010n 1 182.0000n 1 182.0010n 1 202.0000n 1 202.0010n 2 222.0000n 2 222.0010n 2
+ 242.0000n 2 242.0010n 2 262.0000n 2 262.0010n 2 282.0000n 2 282.0010n 2 302.0000n 2 302.0010n 2
+ 322.0000n 2 322.0010n 2 342.0000n 2 342.0010n 2 362.0000n 2 362.0010n 3 382.0000n 3 382.0010n 3
+ 402.0000n 3 402.0010n 3 422.0000n 3 422.0010n 3 442.0000n 3 442.0010n 3 462.0000n 3 462.0010n 3
+ 482.0000n 3 482.0010n 3 502.0000n 3 502.0010n 3 522.0000n 3 522.0010n 4 542.3000n 4 542.3010n 4
+ 562.6000n 4 562.6010n 4 582.9000n 4 582.9010n 4 603.2000n 4 603.2010n 4 623.5000n 4 623.5010n 4
+ 643.8000n 4 643.8010n 4 664.1000n 4 664.1010n 4 684.4000n 4 684.4010n 5 704.4450n 5 704.4460n 5
+ 724.4900n 5 724.4910n 5 744.5350n 5 744.5360n 5 764.5800n 5 764.5810n 5 784.6250n 5 784.6260n 5
+ 804.6700n 5 804.6710n 5 824.7150n 5 824.7160n 5)

Xcore win ibias sample ph6 ph5 ph4 ph3 ph2 ph1 ph0 qa0 qb0 vdd vss tdc_core
Xcount qa0 qb0 sample sgn_raw cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0
+ cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 sgn vdd vss tdc_count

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

.control
set num_threads=1
option method=trap
save v(sample) v(segment) v(win) v(sgn) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(cnta0) v(cnta1) v(cnta2) v(cnta3) v(cnta4) v(cnta5) v(cnta6)
+ v(cntb0) v(cntb1) v(cntb2) v(cntb3) v(cntb4) v(cntb5) v(cntb6)
+ v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6)
+ i(Vdd) v(vdd)
tran 10p 836.715n 0 20p uic
wrdata tdc_words.txt v(sample) v(segment) v(win) v(sgn)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(cnta0) v(cnta1) v(cnta2) v(cnta3) v(cnta4) v(cnta5) v(cnta6)
+ v(cntb0) v(cntb1) v(cntb2) v(cntb3) v(cntb4) v(cntb5) v(cntb6)
+ v(xcore.b0) v(xcore.b1) v(xcore.b2) v(xcore.b3) v(xcore.b4) v(xcore.b5) v(xcore.b6)
+ i(Vdd) v(vdd)
.endc
.end
