#!/usr/bin/env tclsh
# Code errors of a whole-circuit run from its settled samples.
#
# A sample file holds one settled sample a line: the range (low or high), the
# code and the output current in amperes. Each code is held to code x (the
# range's own full scale / 63) within half of that LSB. The range's own full
# scale is its code-63 sample, which must also lie within 5 % of the nominal
# full scale, so a swapped or stuck range counts as an error too. The file must hold
# exactly the samples of one run that the benches make (the sweep or the steps), so a
# lost segment or a short run fails rather than counting fewer codes.

source [file join [file dirname [file normalize [info script]]] linearity.tcl]

namespace eval code_errors {
    variable nominal [dict create low 1.6002e-3 high 6.4008e-3]
    variable full_scale_tolerance 0.05
    variable code_tolerance 0.5
    variable runs [dict create]
}

# EXPECTED RUNS
# The (range, code) sequence of each run, as bench/sequences.tcl types it into the decks.
# The sweep's four segments may come in any order, each whole and once.
apply {{} {
    set sweep [dict create]
    foreach range {low high} {
        set up {}
        for {set code 0} {$code < 64} {incr code} {
            lappend up [list $range $code]
        }
        dict set sweep "$range up" $up
        dict set sweep "$range down" [lreverse $up]
    }
    set steps {{low 0} {low 1} {low 32} {low 63} {high 16} {high 63} {high 1} {high 40} {high 63} {low 0}}
    dict set ::code_errors::runs sweep $sweep
    dict set ::code_errors::runs steps [dict create "steps sequence" $steps]
}}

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
        if {[llength $fields] != 3 || ![dict exists $nominal $range] || ![regexp {^[0-9]+$} $code] \
                || [scan $code %d] > 63 || ![linearity::is_number $current]} {
            error "$path line $number is not 'low|high CODE CURRENT': $line"
        }
        lappend samples [list $range [scan $code %d] $current $number]
    }
    if {[llength $samples] == 0} {
        error "$path holds no samples"
    }
    return $samples
}

# MATCH AGAINST A RUN
# A sample continues the open segment, or starts the unused segment that it and its
# followers match furthest. A single sample lost or mislabelled inside a segment is
# stepped over, so the samples after it still count. Returns the number of samples
# missing or out of place, and what they are.
proc code_errors::compare {samples segments} {
    set unused [dict keys $segments]
    set problems {}
    set missing 0
    set strays {}
    set open ""
    set expected {}
    set position 0
    for {set index 0} {$index < [llength $samples]} {incr index} {
        set item [lrange [lindex $samples $index] 0 1]
        if {$item eq [lindex $expected $position]} {
            incr position
            continue
        }

        set best ""
        set best_length 0
        foreach name $unused {
            set length 0
            foreach wanted [dict get $segments $name] {
                if {[lrange [lindex $samples [expr {$index + $length}]] 0 1] ne $wanted} {
                    break
                }
                incr length
            }
            if {$length > $best_length} {
                set best $name
                set best_length $length
            }
        }
        if {$best ne ""} {
            if {$open ne "" && $position < [llength $expected]} {
                set lost [lrange $expected $position end]
                incr missing [llength $lost]
                lappend problems "$open stops after $position of [llength $expected] samples, missing [describe $lost]"
            }
            set open $best
            set expected [dict get $segments $best]
            set position 1
            set unused [lsearch -all -inline -exact -not $unused $best]
        } elseif {$item eq [lindex $expected $position+1]} {
            incr missing
            lappend problems "$open lacks [describe [lrange $expected $position $position]]"
            incr position 2
        } else {
            lappend strays $index
        }
    }
    if {$open ne "" && $position < [llength $expected]} {
        set lost [lrange $expected $position end]
        incr missing [llength $lost]
        lappend problems "$open stops after $position of [llength $expected] samples, missing [describe $lost]"
    }
    foreach name $unused {
        set lost [dict get $segments $name]
        incr missing [llength $lost]
        lappend problems "$name is missing ([describe $lost])"
    }

    # Out-of-place samples, named by their lines in runs of neighbours.
    set start ""
    foreach index [concat $strays end] {
        if {$start ne "" && ($index eq "end" || $index != $previous + 1)} {
            set first [lindex $samples $start 3]
            set last [lindex $samples $previous 3]
            set lines [expr {$first == $last ? "line $first is" : "lines $first to $last are"}]
            lappend problems "$lines in no expected segment"
            set start ""
        }
        if {$start eq ""} {
            set start $index
        }
        set previous $index
    }
    return [list [expr {$missing + [llength $strays]}] $problems]
}

# Runs of neighbouring codes in one range read as "low 40 to 63".
proc code_errors::describe {items} {
    set parts {}
    set index 0
    while {$index < [llength $items]} {
        lassign [lindex $items $index] range first
        set end $index
        lassign [lindex $items $index+1] next_range next_code
        if {$next_range eq $range && abs($next_code - $first) == 1} {
            set step [expr {$next_code - $first}]
            while {[lindex $items $end+1 0] eq $range
                    && [lindex $items $end+1 1] - [lindex $items $end 1] == $step} {
                incr end
            }
        }
        if {$end == $index} {
            lappend parts "$range $first"
        } else {
            lappend parts "$range $first to [lindex $items $end 1]"
        }
        set index [expr {$end + 1}]
    }
    return [join $parts ", "]
}

# Checks the samples against the named run, or with no name against every run, and
# fails naming what is missing from the nearest.
proc code_errors::check_run {path samples {name ""}} {
    variable runs
    if {$name ne "" && ![dict exists $runs $name]} {
        error "no run named $name; the runs are [join [dict keys $runs] {, }]"
    }
    set nearest ""
    foreach candidate [expr {$name eq "" ? [dict keys $runs] : [list $name]}] {
        lassign [compare $samples [dict get $runs $candidate]] misses problems
        if {$misses == 0} {
            return $candidate
        }
        if {$nearest eq "" || $misses < $nearest_misses} {
            set nearest $candidate
            set nearest_misses $misses
            set nearest_problems $problems
        }
    }
    set lead [expr {$name eq "" ? "matches no run the benches make; against the $nearest run" \
        : "does not hold the whole $name run"}]
    error "$path $lead, [join $nearest_problems {; }]"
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
    if {[llength $arguments] < 1 || [llength $arguments] > 2} {
        error "usage: code_errors.tcl SAMPLE_FILE \[sweep|steps\]"
    }
    lassign $arguments path run
    set samples [read_samples $path]
    check_run $path $samples $run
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
