package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts flow_figures.tcl]
source $script
set cases [file join $here cases]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc figures {route final slow fast} {
    return [flowfigures::figures [case $route] [case $final] [case $slow] [case $fast]]
}

proc printed {route final slow fast} {
    return [flowfigures::lines [figures $route $final $slow $fast]]
}

# KNOWN ANSWER
test known-1 {violations add the router's DRC count to the antenna nets, not the pins} -body {
    dict get [figures flow_route.json flow_final.json flow_slow.log flow_fast.log] violations
} -result 3

test known-2 {area and cell count are the standard cells', without the fill} -body {
    set figures [figures flow_route.json flow_final.json flow_slow.log flow_fast.log]
    list [dict get $figures area_um2] [dict get $figures cells]
} -result {1848.87 196}

test known-3 {every line is printed once, in order, slack to 0.1 ps} -body {
    printed flow_route.json flow_final.json flow_slow.log flow_fast.log
} -result {{violations = 3} {setup_slack_ns = 20.8696} {setup_slack_slow_ns = 20.8696} {setup_slack_fast_ns = 22.1164} {hold_slack_ns = 0.3296} {hold_slack_slow_ns = 0.3296} {hold_slack_fast_ns = 0.4293} {area_um2 = 1848.87} {cells = 196}}

# WORST CORNER
test worst-1 {the slow corner is worst in both checks} -body {
    set figures [figures flow_route.json flow_final.json flow_slow.log flow_fast.log]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {20.869612 0.329615}

test worst-2 {the same logs given the other way round give the same worst and swap the corners} -body {
    set figures [figures flow_route.json flow_final.json flow_fast.log flow_slow.log]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns] \
        [dict get $figures setup_slack_slow_ns] [dict get $figures setup_slack_fast_ns]
} -result {20.869612 0.329615 22.116440 20.869612}

test worst-3 {setup and hold pick their worst corner apart} -body {
    set figures [figures flow_route.json flow_final.json flow_slow.log flow_fast_mixed.log]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {3.500000 0.329615}

test worst-4 {the mixed corners in the other order} -body {
    set figures [figures flow_route.json flow_final.json flow_fast_mixed.log flow_slow.log]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {3.500000 0.329615}

# NEGATIVE SLACK
test negative-1 {a negative slack is the worst and keeps its sign} -body {
    set figures [figures flow_route.json flow_final.json flow_slow.log flow_negative.log]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {-1.250000 -0.031000}

test negative-2 {and so from the slow side} -body {
    set figures [figures flow_route.json flow_final.json flow_negative.log flow_fast.log]
    list [dict get $figures setup_slack_ns] [dict get $figures hold_slack_ns]
} -result {-1.250000 -0.031000}

test negative-3 {a slack just under zero is printed below zero, not as zero} -body {
    lsearch -inline -glob [printed flow_route.json flow_final.json flow_slow.log flow_just_negative.log] {hold_slack_ns =*}
} -result {hold_slack_ns = -0.0001}

test negative-4 {printed negative slack keeps its sign} -body {
    lsearch -inline -glob [printed flow_route.json flow_final.json flow_negative.log flow_fast.log] {setup_slack_ns =*}
} -result {setup_slack_ns = -1.2500}

# MISSING OR GARBLED INPUT
test bad-1 {a missing metrics file fails} -body {
    figures flow_route_missing.json flow_final.json flow_slow.log flow_fast.log
} -returnCodes error -match glob -result {*flow_route_missing.json is missing*}

test bad-2 {a missing corner log fails} -body {
    figures flow_route.json flow_final.json flow_slow.log flow_fast_missing.log
} -returnCodes error -match glob -result {*flow_fast_missing.log is missing*}

test bad-3 {cut-off JSON fails} -body {
    figures flow_route_garbled.json flow_final.json flow_slow.log flow_fast.log
} -returnCodes error -match glob -result {*not a JSON object*}

test bad-4 {a metrics file without the antenna count fails} -body {
    figures flow_route_no_antenna.json flow_final.json flow_slow.log flow_fast.log
} -returnCodes error -match glob -result {*no metric detailedroute__antenna__violating__nets*}

test bad-5 {a count that is not whole fails} -body {
    figures flow_route_fraction.json flow_final.json flow_slow.log flow_fast.log
} -returnCodes error -match glob -result {*detailedroute__route__drc_errors as 0.5, not a count*}

test bad-6 {an area that is not a number fails} -body {
    figures flow_route.json flow_final_no_area.json flow_slow.log flow_fast.log
} -returnCodes error -match glob -result {*finish__design__instance__area__stdcell as N/A*}

test bad-7 {a slack of nan fails} -body {
    figures flow_route.json flow_final.json flow_slow.log flow_slack_nan.log
} -returnCodes error -match glob -result {*hold_slack_ns as nan*}

test bad-8 {a log without its hold line fails} -body {
    figures flow_route.json flow_final.json flow_slack_no_hold.log flow_fast.log
} -returnCodes error -match glob -result {*no hold_slack_ns line*}

test bad-9 {a log with two setup lines fails} -body {
    figures flow_route.json flow_final.json flow_slow.log flow_slack_twice.log
} -returnCodes error -match glob -result {*more than one setup_slack_ns line*}

test bad-10 {the slack of a corner where no path was timed fails} -body {
    figures flow_route.json flow_final.json flow_slack_untimed.log flow_fast.log
} -returnCodes error -match glob -result {*no path was timed*}

# COMMAND LINE
test main-1 {the script prints its figures and exits 0} -body {
    exec tclsh $script [case flow_route.json] [case flow_final.json] [case flow_slow.log] [case flow_fast.log]
} -result [join [printed flow_route.json flow_final.json flow_slow.log flow_fast.log] \n]

test main-2 {a garbled input prints no figure and exits 1} -body {
    set status [catch {exec tclsh $script [case flow_route.json] [case flow_final.json] [case flow_slow.log] \
        [case flow_slack_nan.log]} output options]
    list $status [dict get $options -errorcode] [regexp {=} $output]
} -match glob -result {1 {CHILDSTATUS * 1} 0}

test main-3 {a short command line fails} -body {
    catch {exec tclsh $script [case flow_route.json]} output
} -result 1

cleanupTests
