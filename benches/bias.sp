bias bench: start-up from a 1 us and then a 10 us supply ramp
.include spice/bias.spice
.param vdd=1.8

* 1 us ramp, supply off for 2 us, then a 10 us ramp
vsupply supply 0 pwl(0 0 0.2u 0 1.2u {vdd} 4u {vdd} 4.1u 0 6u 0 16u {vdd} 19u {vdd})
* the loads ramp with it from their own source, so power_mw stays the bias block's
vloads loads 0 pwl(0 0 0.2u 0 1.2u {vdd} 4u {vdd} 4.1u 0 6u 0 16u {vdd} 19u {vdd})
xbias dco tdc supply 0 bias

* outputs into the blocks' own bias inputs, the DCO's with filt_fast low
vmeas_dco diode_dco dco 0
vmeas_tdc diode_tdc tdc 0
xload_dco diode_dco 0 pbias pgate loads 0 dco_bias
xload_tdc diode_tdc vbn_tdc loads 0 tdc_bias

.control
set num_threads=1
tran 10n 19u 0 20n
let fail = -1e30
let dco_fast = fail
let tdc_fast = fail
let dco_slow = fail
let tdc_slow = fail
let i_supply = fail
let v_supply = fail
meas tran dco_fast avg i(vmeas_dco) from=3u to=4u
meas tran tdc_fast avg i(vmeas_tdc) from=3u to=4u
meas tran dco_slow avg i(vmeas_dco) from=18u to=19u
meas tran tdc_slow avg i(vmeas_tdc) from=18u to=19u
meas tran i_supply avg i(vsupply) from=18u to=19u
meas tran v_supply avg v(supply) from=18u to=19u

if dco_fast gt -1 & tdc_fast gt -1 & dco_slow gt -1 & tdc_slow gt -1 & i_supply gt -1 & v_supply gt -1
  let i_dco_ua = dco_slow * 1e6
  let i_tdc_ua = tdc_slow * 1e6
  let power_mw = -i_supply * v_supply * 1e3
  let i_dco_1us_ramp_ua = dco_fast * 1e6
  let i_tdc_1us_ramp_ua = tdc_fast * 1e6

* started means every output carries 10 to 40 uA after both ramps, the same within 1 percent
  let start_ok = 1
  foreach current dco_fast tdc_fast dco_slow tdc_slow
    if $current lt 10u | $current gt 40u
      let start_ok = 0
    end
  end
  if abs(dco_fast - dco_slow) gt 0.01 * dco_slow | abs(tdc_fast - tdc_slow) gt 0.01 * tdc_slow
    let start_ok = 0
  end
  echo "i_dco_ua = $&i_dco_ua"
  echo "i_tdc_ua = $&i_tdc_ua"
  echo "start_ok = $&start_ok"
  echo "power_mw = $&power_mw"
  echo "i_dco_1us_ramp_ua = $&i_dco_1us_ramp_ua"
  echo "i_tdc_1us_ramp_ua = $&i_tdc_1us_ramp_ua"
else
  echo "error: a bias measure failed"
end

* CPU time of the whole run
rusage totalcputime
.endc
.end
