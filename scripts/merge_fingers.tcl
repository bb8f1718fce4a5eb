#!/usr/bin/env tclsh

namespace eval merge_fingers {
    # Kit MOS models and the instance parameter that counts their fingers
    variable finger_parameter {
        sg13_lv_nmos ng
        sg13_lv_pmos ng
        sg13_hv_nmos ng
        sg13_hv_pmos ng
    }
    variable summed {w as ad ps pd}
    variable scale {w 1e-6 as 1e-12 ad 1e-12 ps 1e-6 pd 1e-6}
    variable suffix {w u as p ad p ps u pd u}
}

# SPICE NUMBERS
proc merge_fingers::number {text} {
    set pattern {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*$}
    if {![regexp -nocase $pattern $text -> mantissa multiplier]} {
        error "not a number"
    }
    set factors {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    set multiplier [string tolower $multiplier]
    if {$multiplier eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $factors $multiplier]}]
}

# LOGICAL LINES
# Each entry holds the number of its first line, the joined text and the text as read.
proc merge_fingers::read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "netlist $path is missing or unreadable"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set lines {}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "$path line $number continues no line: $line"
            }
            lassign [lindex $lines end] first joined original
            lset lines end [list $first "$joined [string range $line 1 end]" "$original\n$line"]
            continue
        }
        lappend lines [list $number $line $line]
    }
    return $lines
}

# ONE MOS FINGER
proc merge_fingers::read_device {path number line} {
    variable finger_parameter
    set fields [regexp -all -inline {\S+} $line]
    set nodes {}
    set parameters {}
    foreach field [lrange $fields 1 end] {
        if {[string first = $field] >= 0} {
            if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $field -> key value]} {
                error "$path line $number has a parameter it cannot read ($field): $line"
            }
            set key [string tolower $key]
            if {[dict exists $parameters $key]} {
                error "$path line $number gives $key twice: $line"
            }
            dict set parameters $key $value
        } elseif {[dict size $parameters] > 0} {
            error "$path line $number has a node after its parameters: $line"
        } else {
            lappend nodes $field
        }
    }
    set model [lindex $nodes end]
    set nodes [lrange $nodes 0 end-1]
    if {[llength $nodes] != 4} {
        error "$path line $number has [llength $nodes] nodes where $model has 4: $line"
    }

    set finger_key [dict get $finger_parameter $model]
    foreach key {w l} {
        if {![dict exists $parameters $key]} {
            error "$path line $number has no $key: $line"
        }
    }
    set values [dict create]
    foreach key [list w l as ad ps pd m $finger_key] {
        if {![dict exists $parameters $key]} {
            continue
        }
        if {[catch {number [dict get $parameters $key]} value]} {
            error "$path line $number has $key=[dict get $parameters $key], which is no number: $line"
        }
        dict set values $key $value
    }
    if {[dict exists $values m] && [dict get $values m] != 1} {
        error "$path line $number has m=[dict get $parameters m], which is not merged: $line"
    }
    set fingers 1
    if {[dict exists $values $finger_key]} {
        set fingers [dict get $values $finger_key]
        if {$fingers < 1 || $fingers != round($fingers)} {
            error "$path line $number has $finger_key=[dict get $parameters $finger_key]: $line"
        }
        set fingers [expr {int(round($fingers))}]
    }
    if {[dict get $values w] <= 0 || [dict get $values l] <= 0} {
        error "$path line $number has a width or length that is not positive: $line"
    }

    return [dict create name [lindex $fields 0] nodes $nodes model $model \
        parameters $parameters values $values fingers $fingers finger_key $finger_key]
}

# Fingers are parallel when model, gate, bulk, length and every other parameter agree
# and drain and source are the same pair of nets in either order. The kit's MOS models
# are symmetric, and Magic orients alternate fingers each way. Fingers of another
# width are kept apart, because the model takes the merged width as ng equal fingers.
proc merge_fingers::group_key {device} {
    variable summed
    lassign [dict get $device nodes] drain gate source bulk
    set finger_width [format %.6g [expr {[dict get $device values w] / [dict get $device fingers]}]]
    set others [list finger_width=$finger_width]
    foreach key [lsort [dict keys [dict get $device parameters]]] {
        if {$key eq [dict get $device finger_key] || $key eq "m"} {
            continue
        } elseif {$key in $summed} {
            lappend others $key
        } elseif {$key eq "l"} {
            lappend others l=[format %.6g [dict get $device values l]]
        } else {
            lappend others $key=[dict get $device parameters $key]
        }
    }
    return [list [dict get $device model] $gate $bulk [lsort [list $drain $source]] $others]
}

# MERGED DEVICE LINE
proc merge_fingers::device_line {group} {
    variable scale
    variable suffix
    set device [dict get $group first]
    set totals [dict get $group totals]
    set finger_key [dict get $device finger_key]
    set fields [list [dict get $device name] {*}[dict get $device nodes] [dict get $device model]]
    dict for {key value} [dict get $device parameters] {
        if {[dict exists $totals $key]} {
            set value [format %.6g [expr {[dict get $totals $key] / [dict get $scale $key]}]][dict get $suffix $key]
        } elseif {$key eq $finger_key} {
            continue
        }
        lappend fields $key=$value
    }
    lappend fields $finger_key=[dict get $group fingers]
    return [join $fields " "]
}

# MERGE ONE NETLIST
# Returns the merged text and the counts of fingers, devices and capacitors.
proc merge_fingers::merge {path} {
    variable finger_parameter
    variable summed
    set lines [read_lines $path]

    set entries {}
    set groups [dict create]
    set header 0
    set footer 0
    set finger_count 0
    set capacitor_count 0
    foreach entry $lines {
        lassign $entry number line original
        set fields [regexp -all -inline {\S+} $line]
        set first [string index [lindex $fields 0] 0]

        if {[llength $fields] == 0 || $first eq "*"} {
            lappend entries [list text $original]
            continue
        }
        if {$first eq "."} {
            set card [string tolower [lindex $fields 0]]
            if {$card eq ".subckt"} {
                if {$header} {
                    error "$path line $number opens a second subcircuit: $line"
                }
                set header 1
            } elseif {$card eq ".ends"} {
                if {!$header || $footer} {
                    error "$path line $number closes no subcircuit: $line"
                }
                set footer 1
            }
            lappend entries [list text $original]
            continue
        }
        if {![string is alpha -strict $first]} {
            error "$path line $number is no SPICE line: $line"
        }
        if {!$header || $footer} {
            error "$path line $number lies outside the subcircuit: $line"
        }

        switch -- [string toupper $first] {
            C {
                if {[llength $fields] < 4 || [catch {number [lindex $fields 3]}]} {
                    error "$path line $number is a capacitor it cannot read: $line"
                }
                incr capacitor_count
                lappend entries [list text $original]
            }
            X {
                set model [lindex $fields end]
                set index [lsearch -glob $fields *=*]
                if {$index > 0} {
                    set model [lindex $fields [expr {$index - 1}]]
                }
                if {![dict exists $finger_parameter $model]} {
                    lappend entries [list text $original]
                    continue
                }
                set device [read_device $path $number $line]
                set key [group_key $device]
                incr finger_count [dict get $device fingers]

                if {![dict exists $groups $key]} {
                    dict set groups $key [dict create first $device fingers 0 totals {}]
                    lappend entries [list device $key]
                }
                set group [dict get $groups $key]
                set reversed [expr {[lindex [dict get $device nodes] 0] ne [lindex [dict get $group first nodes] 0]}]
                foreach quantity $summed {
                    set source $quantity
                    if {$reversed} {
                        set source [string map {as ad ad as ps pd pd ps} $quantity]
                    }
                    if {![dict exists $device values $source]} {
                        continue
                    }
                    dict set group totals $quantity [expr {
                        ([dict exists $group totals $quantity] ? [dict get $group totals $quantity] : 0.0)
                        + [dict get $device values $source]}]
                }
                dict incr group fingers [dict get $device fingers]
                dict set groups $key $group
            }
            default {
                lappend entries [list text $original]
            }
        }
    }
    if {!$header || !$footer} {
        error "$path holds no complete .subckt ... .ends"
    }
    if {$finger_count == 0} {
        error "$path holds no MOS finger of the kit"
    }

    set output {}
    set written 0
    foreach entry $entries {
        lassign $entry kind value
        if {$kind eq "device"} {
            lappend output [device_line [dict get $groups $value]]
            continue
        }
        if {!$written && [string index $value 0] ne "*"} {
            lappend output "* Parallel fingers merged by scripts/merge_fingers.tcl"
            set written 1
        }
        lappend output $value
    }
    return [list "[join $output \n]\n" $finger_count [dict size $groups] $capacitor_count]
}

proc merge_fingers::main {arguments} {
    if {[llength $arguments] != 2} {
        error "usage: merge_fingers.tcl EXTRACTED.spice MERGED.spice"
    }
    lassign $arguments input output
    lassign [merge $input] text fingers devices capacitors

    # Write beside the target and rename, so a failed run leaves no partial netlist
    file mkdir [file dirname $output]
    set partial $output.partial
    set stream [open $partial w]
    puts -nonewline $stream $text
    close $stream
    file rename -force $partial $output
    puts "$output: $fingers fingers merged into $devices devices, $capacitors capacitors kept"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {merge_fingers::main $argv} message]} {
        puts stderr "merge_fingers: $message"
        exit 1
    }
}
