# mayro_logic constraints, in ns and pF

current_design mayro_logic

# Clocks
# clk_ref is the 50 MHz reference. clk_div comes from the divider at the same
# nominal rate, and setup uncertainty covers the reference jitter.
create_clock -name clk_ref -period 20 [get_ports clk_ref]
create_clock -name clk_div -period 20 [get_ports clk_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# Derate
# 5% early and late on cells and nets for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups
set tdc_word [get_ports {tdc_cnta[*] tdc_cntb[*] tdc_ph[*] tdc_sgn}]
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set reset [get_ports rst_n]
set analog_outputs [get_ports {band[*] fine[*] n[*] cal_fast cal_slow filt_fast lock cal_fail}]
set bus_outputs [get_ports {prdata[*]}]

# Drivers and loads
# The inputs are driven by kit cells of the TDC, the reference receiver and
# the bus. The band, fine and divider lines fan out to the DCO and MMD switches.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays, counted from the mean clock arrival at the registers
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk_ref]

# The TDC's own flops sample the word on the rising clk_ref edge, and it is
# valid 2 ns later. The logic captures it unchanged on the falling edge.
set_input_delay {*}$outside -max 2.0 $tdc_word
set_input_delay {*}$outside -min 0.2 $tdc_word

# The bus master runs on the rising edge of clk_ref.
set_input_delay {*}$outside -max 2.0 $bus_inputs
set_input_delay {*}$outside -min 0.1 $bus_inputs
set_output_delay {*}$outside -max 2.0 $bus_outputs
set_output_delay {*}$outside -min 0.0 $bus_outputs

# The DCO and MMD need band, fine and n 2 ns before the next rising edge.
set_output_delay {*}$outside -max 2.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# Asynchronous reset
# rst_n is released through mayro_reset_sync, so only its wire delay is
# bounded and its removal check is dropped.
set_input_delay {*}$outside 0.0 $reset
set_max_delay -ignore_clock_latency -from $reset 10.0
set_false_path -hold -from $reset

# Clock crossings
# clk_div is asynchronous to clk_ref. A crossing must go through a
# synchroniser, so it is bounded to half a reference cycle and has no hold check.
set_max_delay -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks clk_div] 10.0
set_max_delay -ignore_clock_latency -from [get_clocks clk_div] -to [get_clocks clk_ref] 10.0
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks clk_div]
set_false_path -hold -from [get_clocks clk_div] -to [get_clocks clk_ref]
