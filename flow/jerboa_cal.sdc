current_design jerboa_cal

# CLOCKS
create_clock -name clk_ref -period 25.0 [get_ports clk_ref]

# div_clk is timed at 4.5 GHz / 16, the rate whose count sets cal_fail.
set div_period 3.556
create_clock -name div_clk -period $div_period [get_ports div_clk]
set_clock_uncertainty 0.1 [all_clocks]
if { [info exists ::clock_tree_built] && $::clock_tree_built } {
  set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]
set_input_delay -max 2.0 -clock clk_ref [get_ports {win_short rst_n}]
set_input_delay -min 0.0 -clock clk_ref [get_ports {win_short rst_n}]
set_output_delay -max 2.0 -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]

# CROSSINGS
# The window and the count toggle cross through two-flop synchronisers, and the count is sampled two
# reference cycles after its toggle. One div_clk period bounds every crossing, so a window edge is late by at
# most one div_clk cycle.
set_max_delay $div_period -ignore_clock_latency -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_max_delay $div_period -ignore_clock_latency -from [get_clocks div_clk] -to [get_clocks clk_ref]
# The counts, full flags and step tag are held from before the toggle until two reference cycles after it
# arrives, so one reference period bounds them.
set_max_delay 25.0 -ignore_clock_latency -from [get_cells {count_rise* count_fall* full_rise* full_fall* count_step*}] -to [get_clocks clk_ref]
# Hold has no meaning across unrelated clocks.
set_false_path -hold -from [get_clocks clk_ref] -to [get_clocks div_clk]
set_false_path -hold -from [get_clocks div_clk] -to [get_clocks clk_ref]

# rst_n is asynchronous to div_clk. It asserts the div_clk synchroniser directly and leaves it on div_clk edges.
set_max_delay $div_period -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks div_clk]
# The same release has no hold relation to div_clk.
set_false_path -hold -from [get_ports rst_n] -to [get_clocks div_clk]
