# Worst setup and hold slack of the routed block with one corner's Liberty loaded, the
# flow's final SDC (with its derates) and the flow's own extraction of the final stage.
# Run by openroad with FLOW_RESULTS (the flow's results folder) and FLOW_LIB (the
# corner's Liberty files) set.
foreach name {FLOW_RESULTS FLOW_LIB} {
    if {![info exists ::env($name)]} {
        puts stderr "corner_slack.tcl: $name is not set"
        exit 1
    }
}
set results $::env(FLOW_RESULTS)
foreach file {6_final.odb 6_final.sdc 6_final.spef} {
    if {![file readable [file join $results $file]]} {
        puts stderr "corner_slack.tcl: [file join $results $file] is missing"
        exit 1
    }
}

foreach library $::env(FLOW_LIB) {
    read_liberty $library
}
read_db [file join $results 6_final.odb]
read_sdc [file join $results 6_final.sdc]
set_propagated_clock [all_clocks]
read_spef [file join $results 6_final.spef]

check_setup -verbose
report_checks -path_delay min_max -format full_clock_expanded

puts "setup_slack_ns = [format %.6f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.6f [sta::worst_slack -min]]"
