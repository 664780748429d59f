# tp_ctrl at 32 MHz, its ports against the regulator's logic on the same clock.
current_design tp_ctrl

set clk_period 31.25
set io_pct 0.3

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVE, LOAD AND DERATE
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
# From the registers' mean clock arrival: the regulator's registers sit on the same tree.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set io_delay [expr {$io_pct * $clk_period}]
set sync_inputs [get_ports {start len64}]
set_input_delay {*}$outside -max $io_delay $sync_inputs
set_input_delay {*}$outside -min 0 $sync_inputs
set_output_delay {*}$outside -max $io_delay [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]

# ASYNCHRONOUS INPUTS
# A clock only so that no endpoint is unconstrained; each bound below replaces the period.
set_input_delay -clock clk 0 [get_ports {osc_lv rst_n}]
# osc_lv enters a two-flop synchroniser; the bound only keeps its wire short.
set_max_delay -ignore_clock_latency 5 -from [get_ports osc_lv]
set_false_path -hold -from [get_ports osc_lv]
# rst_n clears the reset synchroniser at once; its release leaves through that synchroniser.
set_max_delay -ignore_clock_latency 5 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
