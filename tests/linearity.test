package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts linearity.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [makeDirectory linearity_scratch]

# SYNTHETIC SWEEPS
# Ideal steps of lsb above an offset with a parabolic bow of peak height bow_lsb at
# mid-code, written with three loading rows between settled codes as the bench writes them.
proc write_ramp {path bow_lsb {extra {}} {lsb 25.4e-6} {offset 1e-9}} {
    set stream [open $path w]
    for {set code 0} {$code < 64} {incr code} {
        set error [expr {$bow_lsb * 4.0 * $code * (63 - $code) / (63.0 * 63.0)}]
        if {[dict exists $extra $code]} {
            set error [expr {$error + [dict get $extra $code]}]
        }
        set current [expr {($code + $error) * $lsb + $offset}]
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

# Four places, with a rounding residue near zero shown as 0.0000 rather than -0.0000.
proc fixed {value} {
    return [format %.4f [expr {abs($value) < 5e-5 ? 0.0 : $value}]]
}

proc write_file {path text} {
    set stream [open $path w]
    puts $stream $text
    close $stream
    return $path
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

# HIGH RANGE WITH GAIN AND OFFSET
# Steps of 101.6 uA x 1.04 = 105.664 uA above 40 uA at code 0. Errors in LSBs of that
# endpoint line: a bump at codes 10 and 11, a wide code at 20, a low pair at 45 and 46.
set high_lsb [expr {101.6e-6 * 1.04}]
set high_errors {10 0.2 11 -0.2 20 0.3 21 0.25 45 -0.35 46 -0.15}
proc write_high {path} {
    global high_lsb high_errors
    return [write_ramp $path 0.0 $high_errors $high_lsb 40e-6]
}

test high-lsb-1 {the endpoint LSB is 105.664 uA, not 25.4 or 101.6 uA or full scale / 63} -body {
    set currents [linearity::read_sweep [write_high [file join $scratch high.txt]]]
    format %.4f [expr {[linearity::lsb $currents] * 1e6}]
} -result 105.6640

test high-inl-1 {gain and offset leave the INL at each code as planted} -body {
    set errors [linearity::inl [linearity::read_sweep [write_high [file join $scratch high.txt]]]]
    lmap code {0 10 11 20 21 30 45 46 63} {fixed [lindex $errors $code]}
} -result {0.0000 0.2000 -0.2000 0.3000 0.2500 0.0000 -0.3500 -0.1500 0.0000}

test high-dnl-1 {the high-range steps in endpoint LSB, with their signs} -body {
    set steps [linearity::dnl [linearity::read_sweep [write_high [file join $scratch high.txt]]]]
    list [llength $steps] [lmap code {10 11 12 20 21 22 45 46 47} {fixed [lindex $steps [expr {$code - 1}]]}]
} -result {63 {0.2000 -0.4000 0.2000 0.3000 -0.0500 -0.2500 -0.3500 0.2000 0.1500}}

test high-figures-1 {worst INL and DNL of the high range, with code and sign} -body {
    set figures [linearity::figures high [write_high [file join $scratch high.txt]]]
    list [format %.4f [figure $figures inl_high_lsb]] [format %.4f [figure $figures inl_high_signed_lsb]] \
        [figure $figures inl_high_code] [format %.4f [figure $figures dnl_high_lsb]] \
        [format %.4f [figure $figures dnl_high_signed_lsb]] [figure $figures dnl_high_code] \
        [format %.3f [figure $figures fs_high_ua]]
} -result {0.3500 -0.3500 45 0.4000 -0.4000 11 6696.832}

test high-bow-1 {a +0.3 LSB bow reads the same under gain and offset} -body {
    set figures [linearity::figures high [write_ramp [file join $scratch high_bow.txt] 0.3 {} $high_lsb 40e-6]]
    format %.5f [figure $figures inl_high_signed_lsb]
} -result [format %.5f [expr {0.3 * $peak}]]

# NON-NUMBERS
test input-nan-1 {nan in a sweep fails, naming file and line} -body {
    linearity::read_sweep [file join $cases sweep_nan.txt]
} -returnCodes error -match glob -result {*sweep_nan.txt line 3 is not two numbers*}

test input-inf-1 {inf in a sweep fails, naming file and line} -body {
    linearity::read_sweep [file join $cases sweep_inf.txt]
} -returnCodes error -match glob -result {*sweep_inf.txt line 4 is not two numbers*}

test input-overflow-1 {a value that overflows to inf fails} -body {
    linearity::read_sweep [file join $cases sweep_overflow.txt]
} -returnCodes error -match glob -result {*sweep_overflow.txt line 2 is not two numbers*}

test number-1 {plain decimals pass, and nan, inf, hex and text do not} -body {
    list [lmap text {1 -2.5 .5 5. +3e-06 1.234E+02} {linearity::is_number $text}] \
        [lmap text {nan -nan NaN inf -Inf infinity 1e999 0x10 0b11 1e 1.2.3 {} abc} {linearity::is_number $text}]
} -result {{1 1 1 1 1 1} {0 0 0 0 0 0 0 0 0 0 0 0 0}}

# MID-CODE INL AGAINST MISMATCH
# gm/ID 10 /V gives sigma_u 1.3077 %, so the predicted spread at codes 16, 32 and 48 is
# 0.045180, 0.051891 and 0.044208 LSB.
set norm_errors {16 0.04 32 -0.05 48 0.03}

test norm-1 {INL at codes 16, 32 and 48 over its predicted spread} -body {
    set sweep [write_ramp [file join $scratch norm.txt] 0.0 $norm_errors]
    set gmid [write_file [file join $scratch gmid_10.txt] 10]
    lmap {key value} [linearity::normalized $sweep $gmid] {list $key [format %.3f $value]}
} -result {{inl_k16_norm 0.885} {inl_k32_norm -0.964} {inl_k48_norm 0.679}}

test norm-2 {a larger gm/ID predicts more spread and a smaller ratio} -body {
    set sweep [write_ramp [file join $scratch norm.txt] 0.0 $norm_errors]
    set gmid [write_file [file join $scratch gmid_12.txt] 12]
    format %.3f [dict get [linearity::normalized $sweep $gmid] inl_k32_norm]
} -result -0.804

test norm-main-1 {gmid= adds the three ratios to the low and high figures} -body {
    set sweep [write_ramp [file join $scratch norm.txt] 0.0 $norm_errors]
    set gmid [write_file [file join $scratch gmid_10.txt] 10]
    set output [exec tclsh [file join [file dirname [info script]] .. scripts linearity.tcl] \
        gmid=$gmid low=$sweep high=[write_high [file join $scratch high.txt]]]
    list [regexp -all -line {^\w+ = \S+$} $output] [regexp -line {^inl_k32_norm = (\S+)$} $output -> value] \
        [format %.3f $value] [regexp -line {^inl_high_code = 45$} $output]
} -result {17 1 -0.964 1}

test norm-missing-1 {a missing gm/ID file fails} -body {
    linearity::normalized [write_ramp [file join $scratch norm.txt] 0.0 $norm_errors] \
        [file join $scratch no_such_gmid.txt]
} -returnCodes error -match glob -result {*no_such_gmid.txt is missing}

test norm-garbled-1 {a gm/ID file of nan, of two numbers or empty fails} -body {
    set sweep [write_ramp [file join $scratch norm.txt] 0.0 $norm_errors]
    lmap name {gmid_nan.txt gmid_two.txt gmid_empty.txt} {
        list [catch {linearity::normalized $sweep [file join $cases $name]} message] \
            [string match "*$name does not hold one number*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

test norm-garbled-2 {a gm/ID of zero is not plausible} -body {
    linearity::normalized [write_ramp [file join $scratch norm.txt] 0.0 $norm_errors] \
        [write_file [file join $scratch gmid_0.txt] 0]
} -returnCodes error -match glob -result {*not a plausible value*}

test norm-main-2 {the command line exits non-zero on a garbled gm/ID file, printing no figures} -body {
    set status [catch {exec tclsh [file join [file dirname [info script]] .. scripts linearity.tcl] \
        low=[write_ramp [file join $scratch norm.txt] 0.0 $norm_errors] \
        gmid=[file join $cases gmid_nan.txt]} message]
    list $status [string match "linearity:*gmid_nan.txt does not hold one number*" $message] \
        [string match *inl_low_lsb* $message]
} -result {1 1 0}

test norm-main-3 {gmid= without a low-range sweep fails} -body {
    set status [catch {exec tclsh [file join [file dirname [info script]] .. scripts linearity.tcl] \
        high=[write_high [file join $scratch high.txt]] gmid=[file join $scratch gmid_10.txt]} message]
    list $status [string match "*needs the low range*" $message]
} -result {1 1}

cleanupTests
