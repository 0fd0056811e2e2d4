DCO start-up from a 100 ns supply ramp, band 16, fine 512, filt_fast high
.param vdd=1.8

.include spice/bias.spice
.include spice/dco.spice

* supplies and logic levels ramp together from 0
vsupply vdd 0 pulse(0 {vdd} 0 100n 100n 1 2)
vload vddl 0 pulse(0 {vdd} 0 100n 100n 1 2)
vbias vddb 0 pulse(0 {vdd} 0 100n 100n 1 2)
vlogic high 0 pulse(0 {vdd} 0 100n 100n 1 2)
vlevel level 0 {vdd}

* bias block, with its TDC output into the tdc_core bias leaf
xbiasgen ibias ibias_tdc vddb 0 bias
xtdcbias ibias_tdc vbn_tdc vddb 0 tdc_bias

* codes and filt_fast through 1 kohm
rband4 high band4 1k
rband3 0 band3 1k
rband2 0 band2 1k
rband1 0 band1 1k
rband0 0 band0 1k
rfine9 high fine9 1k
rfine8 0 fine8 1k
rfine7 0 fine7 1k
rfine6 0 fine6 1k
rfine5 0 fine5 1k
rfine4 0 fine4 1k
rfine3 0 fine3 1k
rfine2 0 fine2 1k
rfine1 0 fine1 1k
rfine0 0 fine0 1k
rfilt high filt_fast 1k

xdco band4 band3 band2 band1 band0 fine9 fine8 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 filt_fast ibias dco_out vdd 0 dco

* load: stand-in for the mmd and div2 clock inputs, as in the dco bench
xload1 dco_out 0 0 vddl vddl load1 sky130_fd_sc_hd__inv_2
xload2 dco_out 0 0 vddl vddl load2 sky130_fd_sc_hd__inv_2
xload3 dco_out 0 0 vddl vddl load3 sky130_fd_sc_hd__inv_2
xload4 dco_out 0 0 vddl vddl load4 sky130_fd_sc_hd__inv_2
xload5 dco_out 0 0 vddl vddl load5 sky130_fd_sc_hd__inv_2

* gate hold for the run from the operating point, as in the dco_step bench
vgate held 0 0
vhold hold 0 pulse(0 0 1 100p 100p 1 2)
shold held xdco.pgate hold 0 gatehold
.model gatehold sw vt=0.5 vh=0.1 ron=100 roff=1e15

.control
set num_threads=1
option method=trap
let vsup = @vlevel[dc]
let half = vsup/2
let fail = -1e30
let crossings = 16
* A window starts at the second rising crossing after its start time, because ngspice can
* misplace a crossing that falls within the first time step after td.
let last = crossings + 1
let tmax = 20p
let release = 10n
let tcheck = 1u
let tearly = 600n
let tgate = tcheck - 20n
let tstop = tcheck + 40n
let fstart = 0
let fearly = 0
let ffinal = 0
let fref_early = 0
let vp = 0
let gate_start = 0
let gate_final = 0

* run 0: the supply ramp
tran $&tmax $&tstop 0 $&tmax
let tper = fail
let tearly_per = fail
let vfinal = fail
meas tran tper trig v(dco_out) val=$&half rise=2 td=$&tcheck targ v(dco_out) val=$&half rise=$&last td=$&tcheck
meas tran tearly_per trig v(dco_out) val=$&half rise=2 td=$&tearly targ v(dco_out) val=$&half rise=$&last td=$&tearly
meas tran vfinal avg v(vdd) from=$&tearly to=$&tcheck
let gate = fail
meas tran gate avg v(xdco.pgate) from=$&tgate to=$&tcheck
let gate_start = gate
if tper > 0 and tearly_per > 0 and vfinal > 0.99*vsup
  let fstart = (crossings - 1)/tper
  let fearly = (crossings - 1)/tearly_per
end
destroy

* run 1: the same codes from the operating point, at full supply
* The ring's frequency creeps for several hundred nanoseconds after it starts from the
* operating point, while the floating plates of the open band capacitors charge. The final
* frequency is therefore read at the same time as the ramp's, not soon after the start.
alter @vsupply[pulse] = [ $&vsup $&vsup 0 100n 100n 1 2 ]
alter @vload[pulse] = [ $&vsup $&vsup 0 100n 100n 1 2 ]
alter @vbias[pulse] = [ $&vsup $&vsup 0 100n 100n 1 2 ]
alter @vlogic[pulse] = [ $&vsup $&vsup 0 100n 100n 1 2 ]
op
let vp = v(xdco.pgate)
destroy
alter vgate dc = $&vp
alter @vhold[pulse] = [ 1 0 $&release 100p 100p 1 2 ]
tran $&tmax $&tstop 0 $&tmax
let tper = fail
let tearly_per = fail
meas tran tper trig v(dco_out) val=$&half rise=2 td=$&tcheck targ v(dco_out) val=$&half rise=$&last td=$&tcheck
meas tran tearly_per trig v(dco_out) val=$&half rise=2 td=$&tearly targ v(dco_out) val=$&half rise=$&last td=$&tearly
let gate = fail
meas tran gate avg v(xdco.pgate) from=$&tgate to=$&tcheck
let gate_final = gate
if tper > 0 and tearly_per > 0
  let ffinal = (crossings - 1)/tper
  let fref_early = (crossings - 1)/tearly_per
end
destroy

if fstart > 0 and ffinal > 0 and gate_start > 0 and gate_final > 0
  let gate_error_mv = 1e3*(gate_start - gate_final)
  let start_error_pct = 100*abs(fstart - ffinal)/ffinal
  let early_error_pct = 100*abs(fearly - ffinal)/ffinal
  let final_creep_pct = 100*(ffinal - fref_early)/ffinal
  let f_final_mhz = ffinal/1e6
  let f_start_mhz = fstart/1e6
  echo "f_final_mhz = $&f_final_mhz"
  echo "f_start_mhz = $&f_start_mhz"
  echo "early_error_pct = $&early_error_pct"
  echo "final_creep_pct = $&final_creep_pct"
  echo "gate_error_mv = $&gate_error_mv"
  echo "start_error_pct = $&start_error_pct"
else
  echo "error: the DCO does not oscillate at 600 ns or 1 us, or the supply is not up"
end

* CPU time of the whole run
rusage totalcputime
.endc

.end
