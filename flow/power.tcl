# Logic power at typical from recorded activity

set logic_dir $::env(LOGIC_DIR)
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_liberty $liberty
read_verilog $logic_dir/bank.v
read_verilog $logic_dir/column.v
read_verilog $logic_dir/bank16.v
link_design bank16

# Keep the clock ideal because no clock tree is built yet
create_clock -name clk -period 10 [get_ports clk]
set_input_transition 0.1 [all_inputs]

read_vcd -scope tb_power/dut $logic_dir/power.vcd
report_activity_annotation

puts "power: whole bank"
report_power -digits 6
puts "power: by instance"
report_power -instances [get_cells *] -digits 6
