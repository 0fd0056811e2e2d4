* Loop settling run: front end on transistors, behavioural DCO and dividers
* loop_fit.spice is written by benches/loop.py beside this deck: the kit and cell includes, the
* front end and the fitted .param values (ref_start, stop, cycles).
.include loop_fit.spice
vdd vdd 0 {vdd}
vss vss 0 0

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1e-15
abridge_in [clk_ref_a cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0 cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 ph6 ph5 ph4 ph3 ph2 ph1 ph0 sgn] [clk_ref_a_d cnta6_d cnta5_d cnta4_d cnta3_d cnta2_d cnta1_d cnta0_d cntb6_d cntb5_d cntb4_d cntb3_d cntb2_d cntb1_d cntb0_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d sgn_d] bridge_in

* The RTL in preset mode with the fitted DCO and divider, compiled by the script. d_cosim
* cannot step back, and with a 1 ps output delay every divider edge cut ngspice's step short,
* which put the Verilog ahead of ngspice after a rejected step (about 590 'time reversal'
* messages a run) and once in a while lost a reference edge. An output delay as long as the
* largest step lets every output wait for the step's end.
alogic [clk_ref_a_d cnta6_d cnta5_d cnta4_d cnta3_d cnta2_d cnta1_d cnta0_d cntb6_d cntb5_d cntb4_d cntb3_d cntb2_d cntb1_d cntb0_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d sgn_d] [div_d cal_fast_d cal_slow_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["loop_settle_top.vvp"] delay={front_end_max_step}
abridge_out [div_d cal_fast_d cal_slow_d] [div_b cal_fast_b cal_slow_b] bridge_out
xbuf_div_a div_b vss vss vdd vdd div_a sky130_fd_sc_hd__buf_2
xbuf_cal_fast_a cal_fast_b vss vss vdd vdd cal_fast_a sky130_fd_sc_hd__buf_2
xbuf_cal_slow_a cal_slow_b vss vss vdd vdd cal_slow_a sky130_fd_sc_hd__buf_2
xdcoload ibias_dco ibias_dco vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5

* the bridges give half supply at the operating point, and the logic's outputs start low
.ic v(div_a)=0 v(cal_fast_a)=0 v(cal_slow_a)=0

.option klu rshunt=1e12 bypass=1
.csparam stop={stop}
.csparam cycles={cycles}

.control
set num_threads=1
optran 1 1 1 100p 2n 0
tran 2p $&stop 0 $&front_end_max_step

* Edges at the PFD's inputs. A failed measure keeps the -1 set before it, so it prints nothing.
let k = 1
while k <= cycles
  let tr = -1
  meas tran tr when v(ref)={vdd/2} rise=$&k
  if tr >= 0
    echo "tr$&k = $&tr"
  end
  let td = -1
  meas tran td when v(div_a)={vdd/2} rise=$&k
  if td >= 0
    echo "td$&k = $&td"
  end
  let k = k + 1
end
.endc
.end
