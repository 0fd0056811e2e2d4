* tdc_core: switched seven-stage ring, phase buffers and flops, first counter stage of both banks

.subckt tdc_core win ibias sample ph6 ph5 ph4 ph3 ph2 ph1 ph0 qa0 qb0 vdd vss

* window and bias
Xwin win fast fastb vdd vss tdc_win
Xbias ibias vbn vdd vss tdc_bias

* ring, x(i+1) from x(i) and x0 from x6
Xs0 x6 x0 fast fastb ibias vbn vdd vss tdc_stage
Xs1 x0 x1 fast fastb ibias vbn vdd vss tdc_stage
Xs2 x1 x2 fast fastb ibias vbn vdd vss tdc_stage
Xs3 x2 x3 fast fastb ibias vbn vdd vss tdc_stage
Xs4 x3 x4 fast fastb ibias vbn vdd vss tdc_stage
Xs5 x4 x5 fast fastb ibias vbn vdd vss tdc_stage
Xs6 x5 x6 fast fastb ibias vbn vdd vss tdc_stage

* phase buffers, a(i) is the complement of x(i)
Xb0 x0 a0 vdd vss tdc_buf
Xb1 x1 a1 vdd vss tdc_buf
Xb2 x2 a2 vdd vss tdc_buf
Xb3 x3 a3 vdd vss tdc_buf
Xb4 x4 a4 vdd vss tdc_buf
Xb5 x5 a5 vdd vss tdc_buf
Xb6 x6 a6 vdd vss tdc_buf

* phase flops invert, so even phases come straight out and odd ones through an inverter
Xf0 a0 sample ph0 vdd vss tdc_dff
Xf1 a1 sample x1s vdd vss tdc_dff
Xf2 a2 sample ph2 vdd vss tdc_dff
Xf3 a3 sample x3s vdd vss tdc_dff
Xf4 a4 sample ph4 vdd vss tdc_dff
Xf5 a5 sample x5s vdd vss tdc_dff
Xf6 a6 sample ph6 vdd vss tdc_dff
Xo1 x1s ph1 vdd vss tdc_inv
Xo3 x3s ph3 vdd vss tdc_inv
Xo5 x5s ph5 vdd vss tdc_inv

* first counter stage; clka rises with p0 and clkb as p0 falls
Xca a0 clka vdd vss tdc_inv
Xcb clka clkb vdd vss tdc_inv
Xcnta clka qa0 vdd vss tdc_tff
Xcntb clkb qb0 vdd vss tdc_tff

* Buffers 1 to 6 carry the load of the counter clock inverter on buffer 0, so every state is equally wide.
Xl1 a1 vdd vss tdc_load
Xl2 a2 vdd vss tdc_load
Xl3 a3 vdd vss tdc_load
Xl4 a4 vdd vss tdc_load
Xl5 a5 vdd vss tdc_load
Xl6 a6 vdd vss tdc_load

* ring wiring, wire estimate
Cx0 x0 vss 0.5f
Cx1 x1 vss 0.5f
Cx2 x2 vss 0.5f
Cx3 x3 vss 0.5f
Cx4 x4 vss 0.5f
Cx5 x5 vss 0.5f
Cx6 x6 vss 0.5f

.ends tdc_core
