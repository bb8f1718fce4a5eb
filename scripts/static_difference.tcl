#!/usr/bin/env tclsh
# Largest difference, in LSB of each range, between the settled samples of a whole-circuit
# run and the static core's DC sweep into the same load.
#
# Usage: static_difference.tcl SAMPLES STATIC_LOW STATIC_HIGH. SAMPLES holds 'range code
# current' lines; the static files are DC sweeps of code as bench/static_sweep.sp writes.

source [file join [file dirname [file normalize [info script]]] linearity.tcl]
source [file join [file dirname [file normalize [info script]]] code_errors.tcl]

namespace eval static_difference {
    variable lsb [dict create low 25.4e-6 high 101.6e-6]
}

# WORST DIFFERENCE
# Returns the difference of largest magnitude in LSB, signed, with its range and code.
proc static_difference::worst {samples statics} {
    variable lsb
    set worst {0.0 {} {}}
    foreach sample $samples {
        lassign $sample range code current
        set difference [expr {($current - [lindex [dict get $statics $range] $code]) / [dict get $lsb $range]}]
        if {abs($difference) > abs([lindex $worst 0]) || [lindex $worst 1] eq ""} {
            set worst [list $difference $range $code]
        }
    }
    return $worst
}

proc static_difference::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: static_difference.tcl SAMPLES STATIC_LOW STATIC_HIGH"
    }
    lassign $arguments samples_path low_path high_path
    set samples [code_errors::read_samples $samples_path]
    set statics [dict create low [linearity::read_sweep $low_path] high [linearity::read_sweep $high_path]]
    lassign [worst $samples $statics] difference range code
    puts [format "static_difference_lsb = %.6g" [expr {abs($difference)}]]
    puts [format "static_difference_signed_lsb = %.6g" $difference]
    puts [format "static_difference_code = %d" $code]
    puts "static_difference_range = [expr {$range eq "high"}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {static_difference::main $argv} message]} {
        puts stderr "static_difference: $message"
        exit 1
    }
}
