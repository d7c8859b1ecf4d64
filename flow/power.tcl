# Routed bank power at typical

# Load the routed bank with the flow's parasitics
set results $::env(FLOW_RESULTS)
set folder $::env(POWER_DIR)
read_liberty $::env(POWER_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# Give every inner instance and net a plain name
# Icarus reads an escaped dot in an SDF name as a level of hierarchy, so every
# character other than a letter, digit or underscore becomes an underscore.
# Port nets keep their names, and a name already taken gets a numbered suffix.
proc plain_names {objects ports} {
    set taken {}
    foreach object $objects { dict set taken [$object getName] 1 }
    foreach object [lsort -command {apply {{a b} {string compare [$a getName] [$b getName]}}} $objects] {
        set name [$object getName]
        if {[regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name] || [dict exists $ports $name]} continue
        set plain [regsub -all {[^A-Za-z0-9_]} $name _]
        set base $plain
        set index 0
        while {[dict exists $taken $plain]} { set plain ${base}_[incr index] }
        dict set taken $plain 1
        $object rename $plain
    }
}

set block [ord::get_db_block]
set ports {}
foreach bterm [$block getBTerms] { dict set ports [[$bterm getNet] getName] 1 }
plain_names [$block getInsts] {}
plain_names [$block getNets] $ports

if {$::env(POWER_STEP) eq "netlist"} {
    # Write the netlist without fillers, and its delays for Icarus
    set fillers {}
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set signal 0
        foreach mterm [$master getMTerms] {
            if {[$mterm getSigType] eq "SIGNAL"} { set signal 1 }
        }
        if {!$signal} { lappend fillers [$master getName] }
    }
    write_verilog -remove_cells [lsort -unique $fillers] $folder/bank16.v
    write_sdf -divider / -include_typ -digits 4 $folder/bank16.sdf
    puts "power: netlist and delays written"
    exit
}

# Annotate the activity of one 1x conversion
read_vcd -scope tb_power/dut $folder/power.vcd
report_activity_annotation
report_parasitic_annotation

puts "power: whole bank"
report_power -digits 6
