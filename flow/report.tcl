# Routed bank timing at one corner

# Load the routed layout with one corner's Liberty
set corner $::env(FLOW_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb

# Read the loads before the parasitics, or they are timed wrongly
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Count unclocked registers, unconstrained endpoints and loops
check_setup -verbose
set unchecked 0
foreach error [sta::check_timing_cmd 1 1 1 1 1 1 1] {
    incr unchecked [expr {max(1, [llength $error] - 1)}]
}

# Count the clock gating and latch checks
set gating 0
set latch 0
foreach path_end [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
    if {[$path_end is_gated_clock]} { incr gating }
    if {[$path_end is_latch_check]} { incr latch }
}

# Show the worst paths of each group
report_checks -path_delay max -group_path_count 2 -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 2 -format full_clock_expanded -fields {slew cap fanout}

puts "timing: setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "timing: hold_slack_ns [format %.4f [sta::worst_slack -min]]"
puts "timing: gating_checks $gating"
puts "timing: latch_checks $latch"
puts "timing: unchecked $unchecked"
