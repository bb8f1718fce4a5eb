package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set script [file join $root scripts run_segments.sh]
set scratch [makeDirectory run_segments_scratch]
set segments {low_up low_down high_up high_down}

# The deck check comes before anything is simulated, and SIGNOFF_DIR is left unset so that
# a run that gets past it stops at once.
proc run_prefix {prefix} {
    global script
    set status [catch {exec env -u SIGNOFF_DIR -u SIGNOFF_HEADER -u SIGNOFF_NETLIST \
        bash $script $prefix 2>@1} output]
    return [list $status $output]
}

proc make_decks {folder names} {
    file delete -force $folder
    file mkdir $folder
    foreach name $names {
        close [open [file join $folder dac_sweep_$name.sp] w]
    }
    return [file join $folder dac_sweep]
}

# DECK SET
test decks-1 {each lost segment deck stops the run, named} -body {
    lmap segment $segments {
        set prefix [make_decks [file join $scratch lost] [lsearch -all -inline -exact -not $segments $segment]]
        lassign [run_prefix $prefix] status output
        list $status [string match "*run_segments: segment deck ${prefix}_$segment.sp is missing*" $output]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test decks-2 {with all four decks the run goes on to its environment} -body {
    set prefix [make_decks [file join $scratch whole] $segments]
    lassign [run_prefix $prefix] status output
    list $status [string match "*SIGNOFF_DIR is not set*" $output] [string match *missing* $output]
} -result {1 1 0}

test decks-3 {the committed bench holds all four segment decks} -body {
    lassign [run_prefix [file join $root bench dac_sweep]] status output
    list $status [string match "*SIGNOFF_DIR is not set*" $output]
} -result {1 1}

test decks-4 {an empty folder fails on the first segment} -body {
    lassign [run_prefix [make_decks [file join $scratch none] {}]] status output
    list $status [string match "*dac_sweep_low_up.sp is missing*" $output]
} -result {1 1}

cleanupTests
