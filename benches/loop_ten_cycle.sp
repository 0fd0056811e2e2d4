* Ten-cycle run: every analog block on transistors, started in lock
* loop_fit.spice is written by benches/loop.py beside this deck: the kit and cell includes, the
* front end, the DCO side and the fitted .param values (ref_start, stop, the code levels, the
* edge counts, the first word capture and the span of the power measure).
.include loop_fit.spice
vdd vdd 0 {vdd}
vss vss 0 0

.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p input_load=1e-15
abridge_in [clk_ref_a clk_div_a cnta6 cnta5 cnta4 cnta3 cnta2 cnta1 cnta0 cntb6 cntb5 cntb4 cntb3 cntb2 cntb1 cntb0 ph6 ph5 ph4 ph3 ph2 ph1 ph0 sgn] [clk_ref_a_d clk_div_a_d cnta6_d cnta5_d cnta4_d cnta3_d cnta2_d cnta1_d cnta0_d cntb6_d cntb5_d cntb4_d cntb3_d cntb2_d cntb1_d cntb0_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d sgn_d] bridge_in

* the RTL in preset mode, compiled by the script with the preset codes
alogic [clk_ref_a_d clk_div_a_d cnta6_d cnta5_d cnta4_d cnta3_d cnta2_d cnta1_d cnta0_d cntb6_d cntb5_d cntb4_d cntb3_d cntb2_d cntb1_d cntb0_d ph6_d ph5_d ph4_d ph3_d ph2_d ph1_d ph0_d sgn_d] [band4_d band3_d band2_d band1_d band0_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d n4_d n3_d n2_d n1_d n0_d cal_fast_d cal_slow_d] logic_model
.model logic_model d_cosim simulation="ivlng" sim_args=["loop_logic_probe.vvp"] delay=1e-12
abridge_out [band4_d band3_d band2_d band1_d band0_d fine9_d fine8_d fine7_d fine6_d fine5_d fine4_d fine3_d fine2_d fine1_d fine0_d n4_d n3_d n2_d n1_d n0_d cal_fast_d cal_slow_d] [band4_b band3_b band2_b band1_b band0_b fine9_b fine8_b fine7_b fine6_b fine5_b fine4_b fine3_b fine2_b fine1_b fine0_b n4_b n3_b n2_b n1_b n0_b cal_fast_b cal_slow_b] bridge_out
xbuf_cal_fast_a cal_fast_b vss vss vdd vdd cal_fast_a sky130_fd_sc_hd__buf_2
xbuf_cal_slow_a cal_slow_b vss vss vdd vdd cal_slow_a sky130_fd_sc_hd__buf_2

* The bridges give half supply at the operating point, and an operating point with every code at
* half supply starts the DCO's fine DAC bias away from its steady value (about 100 ns to settle at
* tt). The logic holds the preset codes from time zero, so the operating point is found with them
* on the code buffers' outputs.
.ic v(band4)={level_band4} v(band3)={level_band3} v(band2)={level_band2} v(band1)={level_band1} v(band0)={level_band0} v(fine9)={level_fine9} v(fine8)={level_fine8} v(fine7)={level_fine7} v(fine6)={level_fine6} v(fine5)={level_fine5} v(fine4)={level_fine4} v(fine3)={level_fine3} v(fine2)={level_fine2} v(fine1)={level_fine1} v(fine0)={level_fine0} v(n4)={level_n4} v(n3)={level_n3} v(n2)={level_n2} v(n1)={level_n1} v(n0)={level_n0}
.ic v(cal_fast_a)=0 v(cal_slow_a)=0

.option klu rshunt=1e12
.csparam stop={stop}
.csparam ref_edges={ref_edges}
.csparam div_edges={div_edges}
.csparam adc_edges={adc_edges}
.csparam first_capture={first_capture}
.csparam measure_from={measure_from}
.csparam supply={vdd}

.control
set num_threads=1
optran 1 1 1 100p 2n 0
tran 2p $&stop 0 $&front_end_max_step

* Edges of the reference, the divider and the ADC clock at the far end of its tree. A failed
* measure keeps the value set before it, so it prints nothing.
let k = 1
while k <= adc_edges
  if k <= ref_edges
    let tr = -1
    meas tran tr when v(ref)={vdd/2} rise=$&k
    if tr >= 0
      echo "tr$&k = $&tr"
    end
  end
  if k <= div_edges
    let td = -1
    meas tran td when v(div_a)={vdd/2} rise=$&k
    if td >= 0
      echo "td$&k = $&td"
    end
  end
  let ta = -1
  meas tran ta when v(tree_far)={vdd/2} rise=$&k
  if ta >= 0
    echo "ta$&k = $&ta"
  end
  let k = k + 1
end

* every word bit half a period after each reference edge
let k = 0
while k < ref_edges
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

meas tran supply_current avg i(vdd) from=$&measure_from to=$&stop
let power_mw = -supply_current * supply * 1e3
echo "power_mw = $&power_mw"
.endc
.end
