refrx bench: pad drive, hysteresis sweep and ref load
.include spice/refrx.spice
.include spice/pfd.spice
.param vdd=1.8

vsupply vdd 0 {vdd}

* 50 MHz pad drive
vpad source 0 pulse(0 {vdd} 5n 1n 1n 9n 20n)
rpad source ref_in 50
cpad ref_in 0 2p
xrx ref_in ref vdd 0 refrx

* ref load: pfd, TDC sample clock (60 fF of gates), logic clock root
xpfd ref 0 0 0 win sgn_raw vdd 0 pfd
xsample_n sample_out ref 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xsample_p sample_out ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xroot ref 0 0 vdd vdd clk_root sky130_fd_sc_hd__clkbuf_4
* wire estimate
cref ref 0 10f

* slow triangle for the thresholds
vslow slow_source 0 pwl(0 0 5n 0 85n {vdd} 165n 0)
rslow slow_source slow_in 50
cslow slow_in 0 2p
xrx_slow slow_in slow_ref vdd 0 refrx
xslow_load_n slow_load_out slow_ref 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xslow_load_p slow_load_out slow_ref vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=32 nf=8 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'

.control
set num_threads=1
tran 10p 170n
let half = v(vdd)[0] / 2
let low = 0.2 * v(vdd)[0]
let high = 0.8 * v(vdd)[0]
let fail = -1e30

let t_in = fail
let t_out = fail
let t_out_fall = fail
let t_next = fail
let t20r = fail
let t80r = fail
let t80f = fail
let t20f = fail
let v_up = fail
let v_down = fail
meas tran t_in when v(ref_in)=$&half rise=2
meas tran t_out when v(ref)=$&half rise=2
meas tran t_out_fall when v(ref)=$&half fall=2
meas tran t_next when v(ref)=$&half rise=3
meas tran t20r when v(ref)=$&low rise=2
meas tran t80r when v(ref)=$&high rise=2
meas tran t80f when v(ref)=$&high fall=2
meas tran t20f when v(ref)=$&low fall=2
meas tran v_up find v(slow_in) when v(slow_ref)=$&half rise=1
meas tran v_down find v(slow_in) when v(slow_ref)=$&half fall=1

let ok = t_in gt 0 & t_out gt 0 & t_out_fall gt 0 & t_next gt 0
let ok = ok & t20r gt 0 & t80r gt 0 & t80f gt 0 & t20f gt 0 & v_up gt 0 & v_down gt 0
if ok
  let hyst_mv = (v_up - v_down) * 1000
  let delay_ps = (t_out - t_in) * 1e12
  let rise_ps = (t80r - t20r) * 1e12
  let fall_ps = (t20f - t80f) * 1e12
  let edge_ps = rise_ps
  if fall_ps gt rise_ps
    let edge_ps = fall_ps
  end
  let duty_pct = (t_out_fall - t_out) / (t_next - t_out) * 100
  let up_mv = v_up * 1000
  let down_mv = v_down * 1000
  echo "hyst_mv = $&hyst_mv"
  echo "delay_ps = $&delay_ps"
  echo "edge_ps = $&edge_ps"
  echo "duty_pct = $&duty_pct"
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "threshold_up_mv = $&up_mv"
  echo "threshold_down_mv = $&down_mv"
else
  echo "error: a refrx measure failed"
end
.endc
.end
