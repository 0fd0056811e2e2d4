* Front end of the loop decks: the TDC front end on transistors behind the reference source
* Needs the parameters vdd and ref_start, and the hand SPICE of refrx, bias, pfd, tdc_core and tdc_count.
.include ../spice/tdc_front_end.spice
.include front_end_step.spice

* reference through a 50 ohm source and the pad
vrefsrc refsrc 0 pulse(0 {vdd} {ref_start} 1n 1n 9n 20n)
rrefsrc refsrc ref_in 50
cpad ref_in 0 2p

xfront ref_in div_a cal_fast_a cal_slow_a ref ph6 ph5 ph4 ph3 ph2 ph1 ph0
+ cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0 cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 sgn
+ clk_ref_a ibias_dco vdd vss tdc_front_end

* each word bit and the clock root feed one kit flop of the logic
cload_cnta6 cnta6 vss 2f
cload_cnta5 cnta5 vss 2f
cload_cnta4 cnta4 vss 2f
cload_cnta3 cnta3 vss 2f
cload_cnta2 cnta2 vss 2f
cload_cnta1 cnta1 vss 2f
cload_cnta0 cnta0 vss 2f
cload_cntb6 cntb6 vss 2f
cload_cntb5 cntb5 vss 2f
cload_cntb4 cntb4 vss 2f
cload_cntb3 cntb3 vss 2f
cload_cntb2 cntb2 vss 2f
cload_cntb1 cntb1 vss 2f
cload_cntb0 cntb0 vss 2f
cload_ph6 ph6 vss 2f
cload_ph5 ph5 vss 2f
cload_ph4 ph4 vss 2f
cload_ph3 ph3 vss 2f
cload_ph2 ph2 vss 2f
cload_ph1 ph1 vss 2f
cload_ph0 ph0 vss 2f
cload_sgn sgn vss 2f
cload_clk clk_ref_a vss 20f
