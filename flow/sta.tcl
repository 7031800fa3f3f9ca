# routed phase table timed at one corner: its Liberty, its RC rules, propagated clocks, 5% derate
if {![info exists ::env(FLOW_CORNER)]} {
    puts "sta error: FLOW_CORNER is unset"
    exit 1
}
foreach name {FLOW_ODB FLOW_LIBERTY FLOW_RULES FLOW_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts "sta error: $name is unset or unreadable"
        exit 1
    }
}

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RULES)

# OpenRCX leaves the timer unannotated: its SPEF is read back
set spef [file join [pwd] $::env(FLOW_CORNER).spef]
write_spef $spef
read_spef $spef
# clock-tree load cells and unused adder outputs drive nothing and count as unannotated: only drivers with loads count
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if {![regexp {Found (\d+) unannotated drivers\.\n(.*)Found \d+ partially unannotated drivers} $annotation -> listed names]} {
    puts "sta error: no parasitic annotation report"
    exit 1
}
set unannotated 0
foreach name $names {
    set pin [get_pins -quiet $name]
    if {$pin eq "" || $pin eq "NULL" || [$pin net] eq "NULL"} continue
    set net [$pin net]
    set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
    if {[llength $loads] + [llength [get_ports -quiet -of_objects $net]] > 0} {
        puts "sta unannotated driver $name"
        incr unannotated
    }
}

# paths behind the figures, for the log
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout}
report_check_types -max_slew -max_capacitance -max_fanout -violators

set corner $::env(FLOW_CORNER)
puts "sta $corner registers [llength [all_registers -edge_triggered]]"
puts "sta $corner clocked_registers [llength [all_registers -edge_triggered -clock sclk]]"
puts "sta $corner unannotated_drivers $unannotated"
puts "sta $corner setup_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "sta $corner hold_slack_ns [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"

# antenna rule on the routed nets
set antenna_nets [check_antennas]
puts "sta $corner antenna_nets $antenna_nets"
exit 0
