#!/usr/bin/env tclsh
# INL and DNL of a 6-bit unary DAC from a quasi-static DC sweep.
#
# A sweep file holds two columns, the sweep variable and the output current,
# as ngspice's wrdata writes them. Rows at an integer sweep value are the
# settled codes; rows in between are loading steps and are skipped. Errors are
# taken against the endpoint line through codes 0 and 63, in LSBs of that line.

namespace eval linearity {
    variable codes 64
    variable area 28.8        ;# um^2, unit source gate
    variable a_vt 7e-3        ;# V um, sg13_hv_nmos
    variable a_beta 5e-3      ;# um, sg13_hv_nmos
    variable norm_codes {16 32 48}
    namespace export sigma_unit
}

# NUMBER CHECK
# Only plain decimal numbers pass. Tcl's own test also takes nan, inf, hex and values
# that overflow to inf, and ngspice writes nan where a measurement failed.
proc linearity::is_number {text} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) <= 1.7976931348623157e308}]
}

proc linearity::read_value {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set stream [open $path r]
    set text [string trim [read $stream]]
    close $stream
    if {![is_number $text]} {
        error "$path does not hold one number: $text"
    }
    return $text
}

# READ ONE SWEEP
proc linearity::read_sweep {path} {
    variable codes
    if {![file readable $path]} {
        error "sweep file $path is missing or unreadable"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set found [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![is_number [lindex $fields 0]] || ![is_number [lindex $fields 1]]} {
            error "$path line $number is not two numbers: $line"
        }
        lassign $fields step current
        set code [expr {round($step)}]
        if {abs($step - $code) > 1e-6} {
            continue
        }
        if {$code < 0 || $code >= $codes} {
            error "$path line $number holds code $code, outside 0 to [expr {$codes - 1}]"
        }
        if {[dict exists $found $code]} {
            error "$path holds code $code twice"
        }
        dict set found $code $current
    }

    set currents {}
    for {set code 0} {$code < $codes} {incr code} {
        if {![dict exists $found $code]} {
            error "$path has no settled row for code $code"
        }
        lappend currents [dict get $found $code]
    }
    return $currents
}

# ENDPOINT LSB
proc linearity::lsb {currents} {
    set span [expr {[lindex $currents end] - [lindex $currents 0]}]
    if {$span <= 0} {
        error "full scale [lindex $currents end] is not above zero scale [lindex $currents 0]"
    }
    return [expr {$span / ([llength $currents] - 1)}]
}

# ERRORS PER CODE
proc linearity::inl {currents} {
    set step [lsb $currents]
    set zero [lindex $currents 0]
    set errors {}
    set code 0
    foreach current $currents {
        lappend errors [expr {($current - $zero) / $step - $code}]
        incr code
    }
    return $errors
}

# DNL of code k is the step from code k-1, so the list starts at code 1.
proc linearity::dnl {currents} {
    set step [lsb $currents]
    set errors {}
    for {set code 1} {$code < [llength $currents]} {incr code} {
        set rise [expr {[lindex $currents $code] - [lindex $currents [expr {$code - 1}]]}]
        lappend errors [expr {$rise / $step - 1.0}]
    }
    return $errors
}

# WORST MAGNITUDE
# Returns the signed value of largest magnitude and its index.
proc linearity::worst {values} {
    if {[llength $values] == 0} {
        error "no values to take the worst of"
    }
    set best 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return [list [lindex $values $best] $best]
}

# UNIT SIGMA FROM GM/ID
proc linearity::sigma_unit {gmid} {
    variable area
    variable a_vt
    variable a_beta
    if {![is_number $gmid] || $gmid <= 0 || $gmid > 40} {
        error "gm/ID $gmid is not a plausible value in 1/V"
    }
    return [expr {sqrt($a_beta ** 2 + ($gmid * $a_vt) ** 2) / sqrt($area)}]
}

# Spread of the INL at one code for independent units of relative sigma sigma_u.
proc linearity::inl_sigma {code sigma_u} {
    variable codes
    set units [expr {$codes - 1}]
    return [expr {sqrt($code * ($units - $code) / double($units)) * $sigma_u}]
}

# FIGURES OF ONE RANGE
proc linearity::figures {name path} {
    set currents [read_sweep $path]
    lassign [worst [inl $currents]] inl_value inl_code
    lassign [worst [dnl $currents]] dnl_value dnl_index
    return [list \
        inl_${name}_lsb [expr {abs($inl_value)}] \
        inl_${name}_signed_lsb $inl_value \
        inl_${name}_code $inl_code \
        dnl_${name}_lsb [expr {abs($dnl_value)}] \
        dnl_${name}_signed_lsb $dnl_value \
        dnl_${name}_code [expr {$dnl_index + 1}] \
        fs_${name}_ua [expr {[lindex $currents end] * 1e6}]]
}

# MID-CODE INL AGAINST MISMATCH
# INL of the low range at a few codes in units of its predicted spread.
proc linearity::normalized {path gmid_path} {
    variable norm_codes
    set sigma_u [sigma_unit [read_value $gmid_path]]
    set errors [inl [read_sweep $path]]
    set result {}
    foreach code $norm_codes {
        lappend result inl_k${code}_norm [expr {[lindex $errors $code] / [inl_sigma $code $sigma_u]}]
    }
    return $result
}

proc linearity::main {arguments} {
    if {[llength $arguments] == 0} {
        error "usage: linearity.tcl NAME=SWEEP_FILE ... \[gmid=GMID_FILE\]"
    }
    set sweeps [dict create]
    set gmid_path ""
    foreach argument $arguments {
        if {![regexp {^(\w+)=(.+)$} $argument -> name path]} {
            error "argument $argument is not NAME=SWEEP_FILE"
        }
        if {$name eq "gmid"} {
            set gmid_path $path
        } elseif {[dict exists $sweeps $name]} {
            error "range $name is given twice"
        } else {
            dict set sweeps $name $path
        }
    }
    if {[dict size $sweeps] == 0} {
        error "no NAME=SWEEP_FILE argument"
    }
    if {$gmid_path ne "" && ![dict exists $sweeps low]} {
        error "gmid=$gmid_path needs the low range's sweep as low=SWEEP_FILE"
    }

    set lines {}
    dict for {name path} $sweeps {
        foreach {key value} [figures $name $path] {
            lappend lines [format "%s = %.6g" $key $value]
        }
    }
    if {$gmid_path ne ""} {
        foreach {key value} [normalized [dict get $sweeps low] $gmid_path] {
            lappend lines [format "%s = %.6g" $key $value]
        }
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {linearity::main $argv} message]} {
        puts stderr "linearity: $message"
        exit 1
    }
}
