# Phase accumulator constraints

current_design phase_accumulator

# Clock
set clock_period 1.0
create_clock -name clk -period $clock_period [get_ports clk]

# On-chip variation
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Ports
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Count the port budgets from the registers' mean clock arrival, as signoff does. Before the clock tree is built
# this is the clock itself; the flow reads this file again after the tree (logic/flow/post_cts.tcl).
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clock_period}] $data_inputs
set_input_delay {*}$outside -min [expr {0.05 * $clock_period}] $data_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clock_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]
