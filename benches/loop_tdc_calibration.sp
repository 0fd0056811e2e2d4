* TDC calibration windows on transistors
* loop_fit.spice is written by the bench script beside this deck: the kit and cell includes, the
* front end and the run's .param values (ref_start, switch, switch_end, stop, edges, first_capture).
.include loop_fit.spice
vdd vdd 0 {vdd}
vss vss 0 0

* slow calibration, then fast calibration from switch on, with no divider edge
vcs cs 0 pwl(0 {vdd} {switch} {vdd} {switch_end} 0)
vcf cf 0 pwl(0 0 {switch} 0 {switch_end} {vdd})
xbuf_cal_slow_a cs vss vss vdd vdd cal_slow_a sky130_fd_sc_hd__buf_2
xbuf_cal_fast_a cf vss vss vdd vdd cal_fast_a sky130_fd_sc_hd__buf_2
xbuf_div_a vss vss vss vdd vdd div_a sky130_fd_sc_hd__buf_2
xdcoload ibias_dco ibias_dco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5

* The time-step control comes with the front end from front_end_step.spice, as in every run that
* holds the TDC ring, so calibration and loop agree. A 1 Tohm shunt on every node (under 2 pA) gives
* the floating nodes of the dynamic flops a DC path. Without it the operating point of the whole loop
* at ff failed gmin and source stepping, and the transient fallback started the bias block near zero
* current. Device bypass saves about a third of the CPU of the runs without the transistor DCO and
* moved no TDC read here at tt.
.option klu rshunt=1e12 bypass=1
.csparam stop={stop}
.csparam edges={edges}
.csparam first_capture={first_capture}

.control
set num_threads=1
* Where gmin and source stepping both fail, ngspice falls back to a transient operating point that
* by default runs 10 us of the circuit. 2 ns is enough.
optran 1 1 1 100p 2n 0
tran 2p $&stop 0 $&front_end_max_step

* delay of the reference receiver, from the pad and from the source
meas tran t_src when v(refsrc)={vdd/2} rise=1
meas tran t_in when v(ref_in)={vdd/2} rise=1
meas tran t_out when v(ref)={vdd/2} rise=1
let receiver_ps = (t_out - t_in) * 1e12
echo "receiver_ps = $&receiver_ps"
let source_ps = (t_out - t_src) * 1e12
echo "source_ps = $&source_ps"

* every word bit half a period after each reference edge
let k = 0
while k < edges
  let at = first_capture + k * 20e-9
  foreach name cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0 cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 ph6 ph5 ph4 ph3 ph2 ph1 ph0 sgn
    let bit = -10
    meas tran bit find v($name) at=$&at
    if bit > -5
      echo "w$&k$name = $&bit"
    end
  end
  let k = k + 1
end
.endc
.end
