current_design cal_fsm

set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# early and late derates on cells and nets
foreach type {-cell_delay -net_delay} {
  set_timing_derate -early $type 0.95
  set_timing_derate -late $type 1.05
}

set synchronous_inputs [get_ports {decision code_in[*]}]
set asynchronous_inputs [get_ports {rst_n cal_req manual}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Port delays count from the clock's mean arrival at the registers, because the block's
# neighbours sit on the same tree. A quarter period is left outside for the level
# shifters, the comparator and the bank switches, which take a few ns, and the minimum
# of 0 covers a neighbour that launches with no delay at all.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {$clk_period / 4}] $synchronous_inputs
set_input_delay {*}$outside -min 0 $synchronous_inputs
set_output_delay {*}$outside -max [expr {$clk_period / 4}] [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# rst_n, cal_req and manual change at any time and meet two-stage synchronisers, so past
# their clocked delay they keep only a bound of 5 % of the period, and no hold check.
set_input_delay {*}$outside 0 $asynchronous_inputs
set_max_delay -ignore_clock_latency [expr {$clk_period / 20}] -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
