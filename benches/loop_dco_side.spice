* DCO side of the ten-cycle run: code buffers, DCO, dividers, output path and the ADC's clock tree
* The codes arrive on <name>_b. Needs the parameter vdd.

xbuf_band4 band4_b vss vss vdd vdd band4 sky130_fd_sc_hd__buf_1
xbuf_band3 band3_b vss vss vdd vdd band3 sky130_fd_sc_hd__buf_1
xbuf_band2 band2_b vss vss vdd vdd band2 sky130_fd_sc_hd__buf_1
xbuf_band1 band1_b vss vss vdd vdd band1 sky130_fd_sc_hd__buf_1
xbuf_band0 band0_b vss vss vdd vdd band0 sky130_fd_sc_hd__buf_1
xbuf_fine9 fine9_b vss vss vdd vdd fine9 sky130_fd_sc_hd__buf_1
xbuf_fine8 fine8_b vss vss vdd vdd fine8 sky130_fd_sc_hd__buf_1
xbuf_fine7 fine7_b vss vss vdd vdd fine7 sky130_fd_sc_hd__buf_1
xbuf_fine6 fine6_b vss vss vdd vdd fine6 sky130_fd_sc_hd__buf_1
xbuf_fine5 fine5_b vss vss vdd vdd fine5 sky130_fd_sc_hd__buf_1
xbuf_fine4 fine4_b vss vss vdd vdd fine4 sky130_fd_sc_hd__buf_1
xbuf_fine3 fine3_b vss vss vdd vdd fine3 sky130_fd_sc_hd__buf_1
xbuf_fine2 fine2_b vss vss vdd vdd fine2 sky130_fd_sc_hd__buf_1
xbuf_fine1 fine1_b vss vss vdd vdd fine1 sky130_fd_sc_hd__buf_1
xbuf_fine0 fine0_b vss vss vdd vdd fine0 sky130_fd_sc_hd__buf_1
xbuf_n4 n4_b vss vss vdd vdd n4 sky130_fd_sc_hd__buf_1
xbuf_n3 n3_b vss vss vdd vdd n3 sky130_fd_sc_hd__buf_1
xbuf_n2 n2_b vss vss vdd vdd n2 sky130_fd_sc_hd__buf_1
xbuf_n1 n1_b vss vss vdd vdd n1 sky130_fd_sc_hd__buf_1
xbuf_n0 n0_b vss vss vdd vdd n0 sky130_fd_sc_hd__buf_1

xdco band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 vss ibias_dco dco_out vdd vss dco
xmmd dco_out n4 n3 n2 n1 n0 div_a vdd vss mmd
xbuf_clk_div_a div_a vss vss vdd vdd clk_div_a sky130_fd_sc_hd__buf_2
xdiv2 dco_out clk2 vdd vss div2
xout clk2 adc_clk vdd vss outbuf

* the ADC's clock tree, a pi section into a kit clock buffer
ctree_near adc_clk vss 0.2p
rtree adc_clk tree_far 100
ctree_far tree_far vss 0.8p
xtree tree_far vss vss vdd vdd tree_out sky130_fd_sc_hd__clkbuf_16
ctree_out tree_out vss 50f

* kick the DCO ring off its balance point
.ic v(xdco.ring1)=0

* The divider's flops have more than one state at the operating point, and which one the solver
* finds depends on the rest of the deck, so each flop starts with its q low.
.ic v(xmmd.t1)={vdd} v(xmmd.tb1)=0
.ic v(xmmd.e1)={vdd} v(xmmd.eb1)=0
.ic v(xmmd.t2)={vdd} v(xmmd.tb2)=0
.ic v(xmmd.e2)={vdd} v(xmmd.eb2)=0
.ic v(xmmd.t3)={vdd} v(xmmd.tb3)=0
.ic v(xmmd.e3)={vdd} v(xmmd.eb3)=0
.ic v(xmmd.t4)={vdd} v(xmmd.tb4)=0
.ic v(xmmd.e4)={vdd} v(xmmd.eb4)=0
.ic v(xmmd.r1)={vdd} v(xmmd.rb1)=0
.ic v(xmmd.r2)={vdd} v(xmmd.rb2)=0
.ic v(xmmd.r3)={vdd} v(xmmd.rb3)=0
