package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts linearity.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [makeDirectory linearity_scratch]

# SYNTHETIC SWEEPS
# Ideal steps of 25.4 uA with a parabolic bow of peak height bow_lsb at mid-code, written
# with three loading rows between settled codes as the bench writes them.
proc write_ramp {path bow_lsb {extra {}}} {
    set lsb 25.4e-6
    set stream [open $path w]
    for {set code 0} {$code < 64} {incr code} {
        set error [expr {$bow_lsb * 4.0 * $code * (63 - $code) / (63.0 * 63.0)}]
        if {[dict exists $extra $code]} {
            set error [expr {$error + [dict get $extra $code]}]
        }
        set current [expr {($code + $error) * $lsb + 1e-9}]
        if {$code > 0} {
            foreach phase {0.25 0.5 0.75} {
                puts $stream [format "%.10e %.10e" [expr {$code - 1 + $phase}] 0.0]
            }
        }
        puts $stream [format "%.10e %.10e" $code $current]
    }
    close $stream
    return $path
}

proc figure {figures key} {
    return [dict get $figures $key]
}

# Peak of 4 k (63 - k) / 63^2 over integer k, at k = 31 and 32.
set peak [expr {4.0 * 31 * 32 / (63.0 * 63.0)}]

# KNOWN BOW
test bow-inl-1 {a bow of +0.3 LSB gives +0.3 LSB at mid-code, not 0.15 or 0.6} -body {
    set figures [linearity::figures low [write_ramp [file join $scratch bow.txt] 0.3]]
    list [format %.5f [figure $figures inl_low_lsb]] [format %.5f [figure $figures inl_low_signed_lsb]] \
        [expr {[figure $figures inl_low_code] in {31 32}}]
} -result [list [format %.5f [expr {0.3 * $peak}]] [format %.5f [expr {0.3 * $peak}]] 1]

test bow-inl-2 {a flipped bow flips the signed INL} -body {
    set figures [linearity::figures low [write_ramp [file join $scratch bow_down.txt] -0.3]]
    format %.5f [figure $figures inl_low_signed_lsb]
} -result [format %.5f [expr {-0.3 * $peak}]]

test bow-dnl-1 {the first step of a +0.3 LSB bow is 0.3 x 4 x 62 / 63^2 LSB too large} -body {
    set currents [linearity::read_sweep [write_ramp [file join $scratch bow.txt] 0.3]]
    format %.6f [lindex [linearity::dnl $currents] 0]
} -result [format %.6f [expr {0.3 * 4.0 * 62 / (63.0 * 63.0)}]]

test bow-fs-1 {full scale is read from code 63 in uA} -body {
    set figures [linearity::figures low [write_ramp [file join $scratch bow.txt] 0.3]]
    format %.3f [figure $figures fs_low_ua]
} -result [format %.3f [expr {63 * 25.4 + 1e-3}]]

# ONE WIDE STEP
# Code 10 sits 0.25 LSB high and code 11 0.1 LSB high: the steps are +0.25, -0.15 and -0.1 LSB.
test step-dnl-1 {a wide step is charged to the code it rises into} -body {
    set figures [linearity::figures high [write_ramp [file join $scratch step.txt] 0.0 {10 0.25 11 0.1}]]
    list [figure $figures dnl_high_code] [format %.4f [figure $figures dnl_high_lsb]] \
        [format %.4f [figure $figures dnl_high_signed_lsb]]
} -result {10 0.2500 0.2500}

test step-dnl-2 {the narrow step out of the bump is negative} -body {
    set currents [linearity::read_sweep [write_ramp [file join $scratch step.txt] 0.0 {10 0.25 11 0.1}]]
    set steps [linearity::dnl $currents]
    list [format %.4f [lindex $steps 10]] [format %.4f [lindex $steps 11]]
} -result {-0.1500 -0.1000}

test step-inl-1 {a lone high code gives INL at that code only} -body {
    set errors [linearity::inl [linearity::read_sweep [write_ramp [file join $scratch lone.txt] 0.0 {10 0.25}]]]
    list [expr {abs([lindex $errors 9]) < 1e-9}] [format %.4f [lindex $errors 10]] [expr {abs([lindex $errors 11]) < 1e-9}]
} -result {1 0.2500 1}

# WORST OF UNEQUAL VALUES
test worst-1 {the larger magnitude wins when it comes last} -body {
    linearity::worst {0.2 -0.05 -0.35}
} -result {-0.35 2}

test worst-2 {the larger magnitude wins when it comes first} -body {
    linearity::worst {-0.35 -0.05 0.2}
} -result {-0.35 0}

test worst-3 {a positive worst is kept positive} -body {
    linearity::worst {-0.1 0.4 -0.3}
} -result {0.4 1}

test worst-sweep-1 {high code first and low code last, both orders} -body {
    set first [linearity::figures low [write_ramp [file join $scratch two_a.txt] 0.0 {20 0.3 40 -0.2}]]
    set second [linearity::figures low [write_ramp [file join $scratch two_b.txt] 0.0 {20 -0.2 40 0.3}]]
    list [format %.4f [figure $first inl_low_signed_lsb]] [figure $first inl_low_code] \
        [format %.4f [figure $second inl_low_signed_lsb]] [figure $second inl_low_code]
} -result {0.3000 20 0.3000 40}

# BAD INPUT
test input-missing-1 {a missing sweep file fails} -body {
    linearity::read_sweep [file join $scratch no_such_sweep.txt]
} -returnCodes error -match glob -result {*missing*}

test input-garbled-1 {a line that is not two numbers fails} -body {
    linearity::read_sweep [file join $cases sweep_garbled.txt]
} -returnCodes error -match glob -result {*not two numbers*}

test input-short-1 {a sweep that stops before code 63 fails} -body {
    linearity::read_sweep [file join $cases sweep_short.txt]
} -returnCodes error -match glob -result {*no settled row for code*}

test input-empty-1 {an empty sweep fails} -body {
    linearity::read_sweep [file join $cases sweep_empty.txt]
} -returnCodes error -match glob -result {*no settled row for code 0*}

test input-flat-1 {a dead output with no span fails} -body {
    linearity::figures low [file join $cases sweep_flat.txt]
} -returnCodes error -match glob -result {*not above zero scale*}

test main-1 {the command line prints name = value lines} -body {
    set path [write_ramp [file join $scratch bow.txt] 0.3]
    set output [exec tclsh [file join [file dirname [info script]] .. scripts linearity.tcl] low=$path]
    regexp -line {^inl_low_lsb = ([0-9.e+-]+)$} $output -> value
    format %.4f $value
} -result [format %.4f [expr {0.3 * $peak}]]

test main-2 {the command line exits non-zero on a garbled file} -body {
    catch {exec tclsh [file join [file dirname [info script]] .. scripts linearity.tcl] low=[file join $cases sweep_garbled.txt]} message
    string match *linearity:*not\ two\ numbers* $message
} -result 1

cleanupTests
