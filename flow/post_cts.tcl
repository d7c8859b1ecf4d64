# Repair after the clock tree

# Read the SDC again so the port budgets follow the built tree
set ::clock_tree_built 1
read_sdc $::env(BANK16_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
