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

* phase buffers, b(i) follows x(i)
Xb0 x0 a0 b0 vdd vss tdc_buf
Xb1 x1 a1 b1 vdd vss tdc_buf
Xb2 x2 a2 b2 vdd vss tdc_buf
Xb3 x3 a3 b3 vdd vss tdc_buf
Xb4 x4 a4 b4 vdd vss tdc_buf
Xb5 x5 a5 b5 vdd vss tdc_buf
Xb6 x6 a6 b6 vdd vss tdc_buf

* phase flops; p(i) is x(i) for even i and its complement for odd i
Xf0 b0 sample ph0 phn0 vdd vss tdc_dff
Xf1 b1 sample phn1 ph1 vdd vss tdc_dff
Xf2 b2 sample ph2 phn2 vdd vss tdc_dff
Xf3 b3 sample phn3 ph3 vdd vss tdc_dff
Xf4 b4 sample ph4 phn4 vdd vss tdc_dff
Xf5 b5 sample phn5 ph5 vdd vss tdc_dff
Xf6 b6 sample ph6 phn6 vdd vss tdc_dff

* first counter stage; a0 falls as p0 rises, b0 falls as p0 falls
Xcnta a0 qa0 vdd vss tdc_tff
Xcntb b0 qb0 vdd vss tdc_tff

* The other buffers carry the same load as buffer 0 so that every state is equally wide.
Xla1 a1 na1 vdd vss tdc_inv
Xla2 a2 na2 vdd vss tdc_inv
Xla3 a3 na3 vdd vss tdc_inv
Xla4 a4 na4 vdd vss tdc_inv
Xla5 a5 na5 vdd vss tdc_inv
Xla6 a6 na6 vdd vss tdc_inv
Xlb1 b1 nb1 vdd vss tdc_inv
Xlb2 b2 nb2 vdd vss tdc_inv
Xlb3 b3 nb3 vdd vss tdc_inv
Xlb4 b4 nb4 vdd vss tdc_inv
Xlb5 b5 nb5 vdd vss tdc_inv
Xlb6 b6 nb6 vdd vss tdc_inv

* ring wiring, wire estimate
Cx0 x0 vss 0.5f
Cx1 x1 vss 0.5f
Cx2 x2 vss 0.5f
Cx3 x3 vss 0.5f
Cx4 x4 vss 0.5f
Cx5 x5 vss 0.5f
Cx6 x6 vss 0.5f

.ends tdc_core
