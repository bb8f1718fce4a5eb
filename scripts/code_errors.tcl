#!/usr/bin/env tclsh
# Code errors of a whole-circuit run from its settled samples.
#
# A sample file holds one settled sample a line: the range (low or high), the
# code and the output current in amperes. Each code is held to code x (the
# range's own full scale / 63) within half of that LSB. The range's own full
# scale is its code-63 sample, which must also lie within 5 % of the nominal
# full scale, so a swapped or stuck range counts as an error too.

namespace eval code_errors {
    variable nominal [dict create low 1.6002e-3 high 6.4008e-3]
    variable full_scale_tolerance 0.05
    variable code_tolerance 0.5
}

# READ SAMPLES
proc code_errors::read_samples {path} {
    variable nominal
    if {![file readable $path]} {
        error "sample file $path is missing or unreadable"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set samples {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields range code current
        if {[llength $fields] != 3 || ![dict exists $nominal $range] || ![string is integer -strict $code] \
                || $code < 0 || $code > 63 || ![string is double -strict $current]} {
            error "$path line $number is not 'low|high CODE CURRENT': $line"
        }
        lappend samples [list $range $code $current]
    }
    if {[llength $samples] == 0} {
        error "$path holds no samples"
    }
    return $samples
}

# FULL SCALE OF EACH RANGE
proc code_errors::full_scales {samples} {
    set scales [dict create]
    foreach sample $samples {
        lassign $sample range code current
        if {$code == 63} {
            dict lappend scales $range $current
        }
    }
    foreach range [dict keys $scales] {
        set values [dict get $scales $range]
        dict set scales $range [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }
    foreach sample $samples {
        set range [lindex $sample 0]
        if {![dict exists $scales $range]} {
            error "the $range range has no code-63 sample, so it has no full scale"
        }
    }
    return $scales
}

# COUNT
# Returns the error count, the worst code error in own LSBs, and the worst
# full-scale error in percent of nominal.
proc code_errors::count {samples} {
    variable nominal
    variable full_scale_tolerance
    variable code_tolerance
    set scales [full_scales $samples]

    set errors 0
    set worst_code 0.0
    foreach sample $samples {
        lassign $sample range code current
        set lsb [expr {[dict get $scales $range] / 63.0}]
        set miss [expr {abs($current - $code * $lsb) / $lsb}]
        if {$miss > $code_tolerance} {
            incr errors
        }
        set worst_code [expr {max($worst_code, $miss)}]
    }

    set worst_scale 0.0
    dict for {range scale} $scales {
        set miss [expr {100.0 * ($scale / [dict get $nominal $range] - 1.0)}]
        if {abs($miss) > 100.0 * $full_scale_tolerance} {
            incr errors
        }
        if {abs($miss) > abs($worst_scale)} {
            set worst_scale $miss
        }
    }
    return [list $errors $worst_code $worst_scale]
}

proc code_errors::main {arguments} {
    if {[llength $arguments] != 1} {
        error "usage: code_errors.tcl SAMPLE_FILE"
    }
    set samples [read_samples [lindex $arguments 0]]
    lassign [count $samples] errors worst_code worst_scale
    puts "code_errors = $errors"
    puts [format "worst_code_error_lsb = %.6g" $worst_code]
    puts [format "worst_fs_error_pct = %.6g" $worst_scale]
    puts "samples = [llength $samples]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {code_errors::main $argv} message]} {
        puts stderr "code_errors: $message"
        exit 1
    }
}
