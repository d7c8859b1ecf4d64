# Bank of 16 columns at 100 MHz

# Clock
# ORFS reads clk_period by name to set the synthesis target.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# Port budgets from the mean clock arrival at the registers once the tree is built
source /opt/signoff/sdc.tcl
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set control [get_ports {rst_n start pd slope8x}]
set decision [get_ports {decision[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat $control $decision]
set_load 0.010 [all_outputs]

set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $control
set_input_delay {*}$outside -min 0.0 $control
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Comparator decisions
# A decision can rise at any moment and meets two flops in its column. Bound
# the wire to the first flop, and drop the hold check.
set_input_delay -clock clk 0.0 $decision
set_max_delay -ignore_clock_latency 2.0 -from $decision
set_false_path -hold -from $decision
