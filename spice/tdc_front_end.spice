* MAYRO TDC front end: reference receiver, bias, PFD, TDC core and counter

.subckt tdc_front_end ref_in div cal_fast cal_slow ref ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0 cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 sgn
+ clk_ref ibias_dco vdd vss
Xrx ref_in ref vdd vss refrx
Xclkroot ref vss vss vdd vdd clk_ref sky130_fd_sc_hd__clkbuf_4
Xbias ibias_dco ibias_tdc vdd vss bias
Xpfd ref div cal_fast cal_slow win sgn_raw vdd vss pfd
Xcore win ibias_tdc ref ph6 ph5 ph4 ph3 ph2 ph1 ph0 qa0 qb0 vdd vss tdc_core
Xcount qa0 qb0 ref sgn_raw cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0
+ cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 sgn vdd vss tdc_count

* Start the ring off its balance point, because a symmetric ring can sit at its midpoint in
* simulation. Start the PFD cleared: at ss the operating point once left it a divider edge ahead,
* so every window ran from the divider edge to the next reference edge.
.ic v(xcore.x0)=0 v(xpfd.up)=0 v(xpfd.dn)=0
.ends tdc_front_end
