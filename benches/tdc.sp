TDC bench: the TDC front end through calibration, sixteen set-point windows and a divider lead
.include spice/refrx.spice
.include spice/pfd.spice
.include spice/bias.spice
.include spice/tdc_core.spice
.include spice/tdc_count.spice
.include spice/tdc_front_end.spice
.include benches/front_end_step.spice

.param vdd=1.8

Vdd vdd 0 {vdd}
Vss vss 0 0

* Reference. The first reads come 5 to 5.5 ns apart, which walks the sample across the ring
* states so that the bank offset is learned within three reads at any B from 14 to 24 (it was
* learned at the first or second read at tt, ss, ff and the fast-hot crossing). The slow
* and fast calibration reads come 10 ns apart, and the post script scales their counts to T_ref.
* Set-point windows keep the whole reference period, because a window's count depends on how long
* the ring runs slow around it (at ff, windows in 10 and 20 ns cycles in turn read 15 ps apart).
Vref ref_src 0 pwl(
+ 0.0000n 0 3.0000n 0 4.0000n {vdd} 5.5000n {vdd} 6.5000n 0 8.0000n 0 9.0000n {vdd} 11.0000n {vdd}
+ 12.0000n 0 13.5000n 0 14.5000n {vdd} 16.0000n {vdd} 17.0000n 0 18.5000n 0 19.5000n {vdd} 23.5000n {vdd}
+ 24.5000n 0 28.5000n 0 29.5000n {vdd} 33.5000n {vdd} 34.5000n 0 38.5000n 0 39.5000n {vdd} 43.5000n {vdd}
+ 44.5000n 0 48.5000n 0 49.5000n {vdd} 53.5000n {vdd} 54.5000n 0 58.5000n 0 59.5000n {vdd} 63.5000n {vdd}
+ 64.5000n 0 78.5000n 0 79.5000n {vdd} 83.5000n {vdd} 84.5000n 0 98.5000n 0 99.5000n {vdd} 103.5000n {vdd}
+ 104.5000n 0 118.5000n 0 119.5000n {vdd} 123.5000n {vdd} 124.5000n 0 138.5000n 0 139.5000n {vdd} 143.5000n {vdd}
+ 144.5000n 0 158.5000n 0 159.5000n {vdd} 163.5000n {vdd} 164.5000n 0 178.5000n 0 179.5000n {vdd} 183.5000n {vdd}
+ 184.5000n 0 198.5000n 0 199.5000n {vdd} 203.5000n {vdd} 204.5000n 0 218.5000n 0 219.5000n {vdd} 223.5000n {vdd}
+ 224.5000n 0 238.5000n 0 239.5000n {vdd} 243.5000n {vdd} 244.5000n 0 258.5000n 0 259.5000n {vdd} 263.5000n {vdd}
+ 264.5000n 0 278.5000n 0 279.5000n {vdd} 283.5000n {vdd} 284.5000n 0 298.5000n 0 299.5000n {vdd} 303.5000n {vdd}
+ 304.5000n 0 318.5000n 0 319.5000n {vdd} 323.5000n {vdd} 324.5000n 0 338.5000n 0 339.5000n {vdd} 343.5000n {vdd}
+ 344.5000n 0 358.5000n 0 359.5000n {vdd} 363.5000n {vdd} 364.5000n 0 378.5000n 0 379.5000n {vdd} 383.5000n {vdd}
+ 384.5000n 0 398.5000n 0 399.5000n {vdd} 403.5000n {vdd} 404.5000n 0 406.5000n 0 407.5000n {vdd} 411.5000n {vdd}
+ 412.5000n 0 416.5000n 0 417.5000n {vdd} 418.5000n {vdd} 419.5000n 0)
Rref ref_src ref_in 50
Cpad ref_in vss 2p

* Divider, 312.5 ps after the reference at the PFD. It runs through the slow calibration too,
* where cal_slow holds the window shut, so the PFD is clear when that ends.
Vdiv div_src 0 pwl(
+ 0.0000n 0 29.7725n 0 29.8725n {vdd} 34.7725n {vdd} 34.8725n 0 39.7725n 0 39.8725n {vdd} 44.7725n {vdd}
+ 44.8725n 0 49.7725n 0 49.8725n {vdd} 54.7725n {vdd} 54.8725n 0 59.7725n 0 59.8725n {vdd} 64.7725n {vdd}
+ 64.8725n 0 79.7725n 0 79.8725n {vdd} 84.7725n {vdd} 84.8725n 0 99.7725n 0 99.8725n {vdd} 104.7725n {vdd}
+ 104.8725n 0 119.7725n 0 119.8725n {vdd} 124.7725n {vdd} 124.8725n 0 139.7725n 0 139.8725n {vdd} 144.7725n {vdd}
+ 144.8725n 0 159.7725n 0 159.8725n {vdd} 164.7725n {vdd} 164.8725n 0 179.7725n 0 179.8725n {vdd} 184.7725n {vdd}
+ 184.8725n 0 199.7725n 0 199.8725n {vdd} 204.7725n {vdd} 204.8725n 0 219.7725n 0 219.8725n {vdd} 224.7725n {vdd}
+ 224.8725n 0 239.7725n 0 239.8725n {vdd} 244.7725n {vdd} 244.8725n 0 259.7725n 0 259.8725n {vdd} 264.7725n {vdd}
+ 264.8725n 0 279.7725n 0 279.8725n {vdd} 284.7725n {vdd} 284.8725n 0 299.7725n 0 299.8725n {vdd} 304.7725n {vdd}
+ 304.8725n 0 319.7725n 0 319.8725n {vdd} 324.7725n {vdd} 324.8725n 0 339.7725n 0 339.8725n {vdd} 344.7725n {vdd}
+ 344.8725n 0 359.7725n 0 359.8725n {vdd} 364.7725n {vdd} 364.8725n 0 379.7725n 0 379.8725n {vdd} 384.7725n {vdd}
+ 384.8725n 0 399.7725n 0 399.8725n {vdd} 404.7725n {vdd} 404.8725n 0 407.7725n 0 407.8725n {vdd} 411.7725n {vdd}
+ 411.8725n 0 417.7725n 0 417.8725n {vdd} 422.7725n {vdd} 422.8725n 0)
Xdiv div_src vss vss vdd vdd div sky130_fd_sc_hd__buf_2

* Calibration controls from the logic, switched at the falling reference edge
Vslow slow_src 0 pwl(0 {vdd} 53.5000n {vdd} 53.6000n 0)
Xslow slow_src vss vss vdd vdd cal_slow sky130_fd_sc_hd__buf_2
Vfast fast_src 0 pwl(0 0 403.5000n 0 403.6000n {vdd} 418.5000n {vdd} 418.6000n 0)
Xfast fast_src vss vss vdd vdd cal_fast sky130_fd_sc_hd__buf_2

Xfront ref_in div cal_fast cal_slow ref ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0 cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 sgn
+ clk_ref ibias_dco vdd vss tdc_front_end

* DCO bias input as a pfet diode
Xdcoload ibias_dco ibias_dco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5

* Sign copy: a second PFD and tdc_count's sign cell. Its divider comes through a copy of the
* reference's source and receiver, so its last edge, at the second fast read, leads by about
* 100 ps at the PFD at every corner. The source leads by 70 ps because the reference's receiver
* carries the heavier load.
Vlead lead_src 0 pwl(
+ 0.0000n 0 28.8125n 0 29.8125n {vdd} 32.8125n {vdd} 33.8125n 0 38.8125n 0 39.8125n {vdd} 42.8125n {vdd}
+ 43.8125n 0 48.8125n 0 49.8125n {vdd} 52.8125n {vdd} 53.8125n 0 58.8125n 0 59.8125n {vdd} 62.8125n {vdd}
+ 63.8125n 0 78.8125n 0 79.8125n {vdd} 82.8125n {vdd} 83.8125n 0 98.8125n 0 99.8125n {vdd} 102.8125n {vdd}
+ 103.8125n 0 118.8125n 0 119.8125n {vdd} 122.8125n {vdd} 123.8125n 0 138.8125n 0 139.8125n {vdd} 142.8125n {vdd}
+ 143.8125n 0 158.8125n 0 159.8125n {vdd} 162.8125n {vdd} 163.8125n 0 178.8125n 0 179.8125n {vdd} 182.8125n {vdd}
+ 183.8125n 0 198.8125n 0 199.8125n {vdd} 202.8125n {vdd} 203.8125n 0 218.8125n 0 219.8125n {vdd} 222.8125n {vdd}
+ 223.8125n 0 238.8125n 0 239.8125n {vdd} 242.8125n {vdd} 243.8125n 0 258.8125n 0 259.8125n {vdd} 262.8125n {vdd}
+ 263.8125n 0 278.8125n 0 279.8125n {vdd} 282.8125n {vdd} 283.8125n 0 298.8125n 0 299.8125n {vdd} 302.8125n {vdd}
+ 303.8125n 0 318.8125n 0 319.8125n {vdd} 322.8125n {vdd} 323.8125n 0 338.8125n 0 339.8125n {vdd} 342.8125n {vdd}
+ 343.8125n 0 358.8125n 0 359.8125n {vdd} 362.8125n {vdd} 363.8125n 0 378.8125n 0 379.8125n {vdd} 382.8125n {vdd}
+ 383.8125n 0 398.8125n 0 399.8125n {vdd} 402.8125n {vdd} 403.8125n 0 406.8125n 0 407.8125n {vdd} 409.8125n {vdd}
+ 410.8125n 0 416.4300n 0 417.4300n {vdd} 418.4300n {vdd} 419.4300n 0)
Rlead lead_src lead_in 50
Clead lead_in vss 2p
Xrxlead lead_in div_lead vdd vss refrx
Xpfdlead ref div_lead vss vdd win_lead sgn_raw_lead vdd vss pfd
Xsignlead ref sgn_raw_lead sgn_lead vdd vss tdc_sign
Cwin_lead win_lead vss 2f
Csgn_lead sgn_lead vss 2f

* segment number, a marker for the post script only
Vsegment segment 0 pwl(
+ 0.0000n 0 26.5000n 0 26.5010n 1 56.5000n 1 56.5010n 2 405.5000n 2 405.5010n 3)

* logic flop inputs and the logic's clock root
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
Cclk_ref clk_ref vss 20f

.option klu

.control
set num_threads=1
save v(ref) v(segment) v(sgn) v(div) v(div_lead) v(sgn_lead) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(cnta0) v(cnta1) v(cnta2) v(cnta3) v(cnta4) v(cnta5) v(cnta6)
+ v(cntb0) v(cntb1) v(cntb2) v(cntb3) v(cntb4) v(cntb5) v(cntb6)
+ v(xfront.xcore.b0) v(xfront.xcore.b1) v(xfront.xcore.b2) v(xfront.xcore.b3) v(xfront.xcore.b4)
+ v(xfront.xcore.b5) v(xfront.xcore.b6)
tran 10p 420n 0 $&front_end_max_step
wrdata tdc_words.txt v(ref) v(segment) v(sgn) v(div) v(div_lead) v(sgn_lead) v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6)
+ v(cnta0) v(cnta1) v(cnta2) v(cnta3) v(cnta4) v(cnta5) v(cnta6)
+ v(cntb0) v(cntb1) v(cntb2) v(cntb3) v(cntb4) v(cntb5) v(cntb6)
+ v(xfront.xcore.b0) v(xfront.xcore.b1) v(xfront.xcore.b2) v(xfront.xcore.b3) v(xfront.xcore.b4)
+ v(xfront.xcore.b5) v(xfront.xcore.b6)
* Run time for the README. This ngspice build has no getrusage, so it prints the elapsed time,
* which is the CPU time of a run alone on its core.
rusage totalcputime
.endc
.end
