pfd bench: window width against input time difference
.include spice/pfd.spice
.param vdd=1.8

vsupply vdd 0 {vdd}

* reference, 50 MHz with 60 ps edges
vref ref_source 0 pulse(0 {vdd} 4.97n 60p 60p 9.94n 20n)
xref_buffer ref_source 0 0 vdd vdd ref sky130_fd_sc_hd__buf_2

* divider edge per cycle: 0.3125 (settling), 0.1, 0.3125, 0.5, 1, 3, -0.3125, -1, 0.05, 0 ns,
* then 0.3125 ns with cal_fast and with cal_slow
vdiv div_source 0 pwl(0 0
+ 5.2825n 0 5.3425n {vdd} 10.2825n {vdd} 10.3425n 0
+ 25.0700n 0 25.1300n {vdd} 30.0700n {vdd} 30.1300n 0
+ 45.2825n 0 45.3425n {vdd} 50.2825n {vdd} 50.3425n 0
+ 65.4700n 0 65.5300n {vdd} 70.4700n {vdd} 70.5300n 0
+ 85.9700n 0 86.0300n {vdd} 90.9700n {vdd} 91.0300n 0
+ 107.9700n 0 108.0300n {vdd} 112.9700n {vdd} 113.0300n 0
+ 124.6575n 0 124.7175n {vdd} 129.6575n {vdd} 129.7175n 0
+ 143.9700n 0 144.0300n {vdd} 148.9700n {vdd} 149.0300n 0
+ 165.0200n 0 165.0800n {vdd} 170.0200n {vdd} 170.0800n 0
+ 184.9700n 0 185.0300n {vdd} 189.9700n {vdd} 190.0300n 0
+ 205.2825n 0 205.3425n {vdd} 210.2825n {vdd} 210.3425n 0
+ 225.2825n 0 225.3425n {vdd} 230.2825n {vdd} 230.3425n 0)
xdiv_buffer div_source 0 0 vdd vdd div sky130_fd_sc_hd__buf_2

* calibration controls from the logic
vfast fast_source 0 pwl(0 0 197n 0 197.06n {vdd} 214n {vdd} 214.06n 0)
vslow slow_source 0 pwl(0 0 216n 0 216.06n {vdd} 234n {vdd} 234.06n 0)
xfast_buffer fast_source 0 0 vdd vdd cal_fast sky130_fd_sc_hd__buf_2
xslow_buffer slow_source 0 0 vdd vdd cal_slow sky130_fd_sc_hd__buf_2

xpfd ref div cal_fast cal_slow win sgn_raw vdd 0 pfd

* TDC ring switches (30 fF of gates) and sign flop
xring_n ring_out win 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xring_p ring_out win vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=16 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W'
xsign_load sgn_raw 0 0 vdd vdd sign_load_out sky130_fd_sc_hd__inv_2

.control
set num_threads=1
tran 5p 245n 0 20p
let half = v(vdd)[0] / 2
let vsup = v(vdd)[0]
let fail = -1e30
let err = vector(10)
let overlap = vector(10)
let lead = vector(10)
let ok = 1

foreach k 1 2 3 4 5 6 7 8 9
  let r = $k + 1
  let tref = fail
  let tdiv = fail
  let upr = fail
  let dnr = fail
  let upf = fail
  let dnf = fail
  let sgr = fail
  meas tran tref when v(ref)=$&half rise=$&r
  meas tran tdiv when v(div)=$&half rise=$&r
  meas tran upr when v(xpfd.up)=$&half rise=$&r
  meas tran dnr when v(xpfd.dn)=$&half rise=$&r
  meas tran upf when v(xpfd.up)=$&half fall=$&r
  meas tran dnf when v(xpfd.dn)=$&half fall=$&r
  meas tran sgr when v(sgn_raw)=$&half rise=$&r
  if tref lt 0 | tdiv lt 0 | upr lt 0 | dnr lt 0 | upf lt 0 | dnf lt 0 | sgr lt 0
    let ok = 0
  else
    let t0 = tref - 5n
    let t1 = tref + 8n
    let area = fail
    meas tran area integ v(win) from=$&t0 to=$&t1
    if area lt -1
      let ok = 0
    end
    let err[$k] = (area / vsup - abs(tdiv - tref)) * 1e12
    let first_fall = upf
    if dnf lt upf
      let first_fall = dnf
    end
    let last_rise = upr
    if dnr gt upr
      let last_rise = dnr
    end
    let overlap[$k] = (first_fall - last_rise) * 1e12
    let lead[$k] = (tref - sgr) * 1e12
  end
end

* calibration cycles: the window must fill the forced cycle and stay empty in the other
let tf = fail
let ts = fail
meas tran tf when v(ref)=$&half rise=11
meas tran ts when v(ref)=$&half rise=12
let cal_ok = 0
if tf gt 0 & ts gt 0
  let f0 = tf - 5n
  let f1 = tf + 5n
  let s0 = ts - 5n
  let s1 = ts + 8n
  let fast_area = fail
  let slow_area = fail
  meas tran fast_area integ v(win) from=$&f0 to=$&f1
  meas tran slow_area integ v(win) from=$&s0 to=$&s1
  let fast_ns = fast_area / vsup * 1e9
  let slow_ps = slow_area / vsup * 1e12
  if fast_ns gt 9.99 & slow_ps lt 5 & slow_ps gt -5
    let cal_ok = 1
  end
  echo "cal_fast_window_ns = $&fast_ns"
  echo "cal_slow_window_ps = $&slow_ps"
end

if ok
  let reset_ps = overlap[1]
  foreach k 2 3 4 5 6 7 8 9
    if overlap[$k] lt reset_ps
      let reset_ps = overlap[$k]
    end
  end
  echo "reset_ps = $&reset_ps"
  let win_err_ps = err[2]
  echo "win_err_ps = $&win_err_ps"
  let win_err_0p1_ps = err[1]
  echo "win_err_0p1_ps = $&win_err_0p1_ps"
  let win_err_0p3125_ps = err[2]
  echo "win_err_0p3125_ps = $&win_err_0p3125_ps"
  let win_err_0p5_ps = err[3]
  echo "win_err_0p5_ps = $&win_err_0p5_ps"
  let win_err_1_ps = err[4]
  echo "win_err_1_ps = $&win_err_1_ps"
  let win_err_3_ps = err[5]
  echo "win_err_3_ps = $&win_err_3_ps"
  let win_err_m0p3125_ps = err[6]
  echo "win_err_m0p3125_ps = $&win_err_m0p3125_ps"
  let win_err_m1_ps = err[7]
  echo "win_err_m1_ps = $&win_err_m1_ps"
  let win_err_0p05_ps = err[8]
  echo "win_err_0p05_ps = $&win_err_0p05_ps"
  let win_err_0_ps = err[9]
  echo "win_err_0_ps = $&win_err_0_ps"
  let sgn_setup_m0p3125_ps = lead[6]
  echo "sgn_setup_m0p3125_ps = $&sgn_setup_m0p3125_ps"
  let sgn_setup_m1_ps = lead[7]
  echo "sgn_setup_m1_ps = $&sgn_setup_m1_ps"
  echo "cal_ok = $&cal_ok"
else
  echo "error: a pfd measure failed"
end
.endc
.end
