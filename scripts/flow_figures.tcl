#!/usr/bin/env tclsh
# Figures of the OpenROAD flow run on code_logic, from the flow's metrics and the slack
# of each corner.
#
# Usage: flow_figures.tcl ROUTE_METRICS FINAL_METRICS SLOW_LOG FAST_LOG
# ROUTE_METRICS and FINAL_METRICS are the flow's 5_2_route.json and 6_report.json.
# SLOW_LOG and FAST_LOG are the output of flow/corner_slack.tcl at each corner.

package require json
source [file join [file dirname [file normalize [info script]]] linearity.tcl]

namespace eval flowfigures {
    variable corners {slow fast}
    variable infinite 1e29    ;# ns, OpenSTA's slack of a path it did not time
}

proc flowfigures::read_text {path} {
    if {![file readable $path]} {
        error "$path is missing or unreadable"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# FLOW METRICS
proc flowfigures::read_metrics {path} {
    set text [read_text $path]
    if {[catch {json::json2dict $text} metrics] || [catch {dict size $metrics}]} {
        error "$path is not a JSON object of metrics"
    }
    return [dict create path $path values $metrics]
}

proc flowfigures::metric {metrics key} {
    set path [dict get $metrics path]
    set values [dict get $metrics values]
    if {![dict exists $values $key]} {
        error "$path has no metric $key"
    }
    set value [dict get $values $key]
    if {![linearity::is_number $value]} {
        error "$path gives $key as $value, not a number"
    }
    return $value
}

proc flowfigures::count {metrics key} {
    set value [metric $metrics $key]
    if {![string is integer -strict $value] || $value < 0} {
        error "[dict get $metrics path] gives $key as $value, not a count"
    }
    return $value
}

# CORNER SLACK
# Exactly one setup and one hold line, as corner_slack.tcl prints them.
proc flowfigures::read_slack {path} {
    variable infinite
    set text [read_text $path]
    set slack [dict create]
    foreach check {setup hold} {
        set lines [regexp -all -inline -line "^${check}_slack_ns = (.*)\$" $text]
        if {[llength $lines] == 0} {
            error "$path has no ${check}_slack_ns line"
        }
        if {[llength $lines] > 2} {
            error "$path has more than one ${check}_slack_ns line"
        }
        set value [string trim [lindex $lines 1]]
        if {![linearity::is_number $value]} {
            error "$path gives ${check}_slack_ns as $value, not a number"
        }
        if {abs($value) >= $infinite} {
            error "$path gives ${check}_slack_ns as $value: no path was timed"
        }
        dict set slack $check $value
    }
    return $slack
}

# FIGURES
# Violations are the router's DRC count after its last pass plus the nets that break the
# antenna rule after routing (the flow counts pins apart).
proc flowfigures::figures {route_path final_path slow_path fast_path} {
    variable corners
    set route [read_metrics $route_path]
    set final [read_metrics $final_path]
    set slack [dict create slow [read_slack $slow_path] fast [read_slack $fast_path]]

    set drc [count $route detailedroute__route__drc_errors]
    set antenna [count $route detailedroute__antenna__violating__nets]
    set figures [dict create violations [expr {$drc + $antenna}]]

    foreach check {setup hold} {
        set worst {}
        foreach corner $corners {
            set value [dict get $slack $corner $check]
            if {$worst eq "" || $value < $worst} {
                set worst $value
            }
        }
        dict set figures ${check}_slack_ns $worst
        foreach corner $corners {
            dict set figures ${check}_slack_${corner}_ns [dict get $slack $corner $check]
        }
    }

    dict set figures area_um2 [metric $final finish__design__instance__area__stdcell]
    dict set figures cells [count $final finish__design__instance__count__stdcell]
    return $figures
}

# Slack is printed to 0.1 ps rounded down, so a slack just below zero never reads as zero.
proc flowfigures::lines {figures} {
    set lines {}
    dict for {name value} $figures {
        switch -glob -- $name {
            violations - cells {lappend lines "$name = $value"}
            area_um2 {lappend lines [format "%s = %.2f" $name $value]}
            default {lappend lines [format "%s = %.4f" $name [expr {floor($value * 1e4 + 1e-6) / 1e4}]]}
        }
    }
    return $lines
}

proc flowfigures::main {arguments} {
    if {[llength $arguments] != 4} {
        error "usage: flow_figures.tcl ROUTE_METRICS FINAL_METRICS SLOW_LOG FAST_LOG"
    }
    puts [join [lines [figures {*}$arguments]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {flowfigures::main $argv} message]} {
        puts stderr "flow_figures: $message"
        exit 1
    }
}
