# Logic synthesis to sg13g2_stdcell

yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists ::env(LOGIC_DIR)]} {
    set output $::env(LOGIC_DIR)
} else {
    set output $root/build/logic
}
file mkdir $output

# abc writes its scratch files under TMPDIR
set ::env(TMPDIR) /tmp

foreach top {bank column} {
    puts "synth: $top"
    design -reset
    read_liberty -lib $liberty
    read_slang $root/rtl/bank.sv $root/rtl/column.sv --top $top

    # Map to the kit's cells
    synth -top $top -flatten
    dfflibmap -liberty $liberty
    abc -liberty $liberty
    opt_clean -purge

    # Tie constants to cells
    hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
    opt_clean -purge

    check -assert
    tee -o $output/$top.cells.txt stat -liberty $liberty
    write_verilog -noattr -noexpr $output/$top.v
}
