package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts code_errors.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases]

# SYNTHETIC SAMPLES
# Both ranges swept up and down around a full scale of scale_low and scale_high, with
# extra errors in LSBs of that range added at chosen codes.
proc ramp {{scale_low 1.6002e-3} {scale_high 6.4008e-3} {extra {}}} {
    set samples {}
    foreach {range scale} [list low $scale_low high $scale_high] {
        set lsb [expr {$scale / 63.0}]
        set codes {}
        for {set code 0} {$code < 64} {incr code} {
            lappend codes $code
        }
        for {set code 62} {$code >= 0} {incr code -1} {
            lappend codes $code
        }
        foreach code $codes {
            set error 0.0
            if {[dict exists $extra $range,$code]} {
                set error [dict get $extra $range,$code]
            }
            lappend samples [list $range $code [expr {($code + $error) * $lsb}]]
        }
    }
    return $samples
}

test count-1 {an ideal run has no code errors} -body {
    lindex [code_errors::count [ramp]] 0
} -result 0

# Codes below 63 are sampled twice, on the way up and on the way down.
test count-2 {a code 0.6 LSB off counts in both passes, and 0.4 LSB off does not} -body {
    list [lindex [code_errors::count [ramp 1.6002e-3 6.4008e-3 {low,20 0.6}]] 0] \
        [lindex [code_errors::count [ramp 1.6002e-3 6.4008e-3 {low,20 0.4}]] 0]
} -result {2 0}

test count-3 {the worst code error is read in LSBs of the range} -body {
    format %.3f [lindex [code_errors::count [ramp 1.6002e-3 6.4008e-3 {high,33 -0.45}]] 1]
} -result 0.450

test count-4 {a low code below its place counts as well as one above} -body {
    lindex [code_errors::count [ramp 1.6002e-3 6.4008e-3 {high,5 -0.7}]] 0
} -result 2

test scale-1 {swapped ranges give two full-scale errors though every code is in place} -body {
    lindex [code_errors::count [ramp 6.4008e-3 1.6002e-3]] 0
} -result 2

test scale-2 {a full scale 4 % low passes and 6 % low fails} -body {
    list [lindex [code_errors::count [ramp [expr {1.6002e-3 * 0.96}]]] 0] \
        [lindex [code_errors::count [ramp [expr {1.6002e-3 * 0.94}]]] 0]
} -result {0 1}

test scale-3 {the worst full-scale error keeps its sign, in both orders} -body {
    list [format %.2f [lindex [code_errors::count [ramp [expr {1.6002e-3 * 1.02}] [expr {6.4008e-3 * 0.97}]]] 2]] \
        [format %.2f [lindex [code_errors::count [ramp [expr {1.6002e-3 * 0.97}] [expr {6.4008e-3 * 1.02}]]] 2]]
} -result {-3.00 -3.00}

test worst-1 {the larger code error wins whichever range holds it} -body {
    list [format %.2f [lindex [code_errors::count [ramp 1.6002e-3 6.4008e-3 {low,10 0.3 high,50 -0.2}]] 1]] \
        [format %.2f [lindex [code_errors::count [ramp 1.6002e-3 6.4008e-3 {low,10 -0.2 high,50 0.3}]] 1]]
} -result {0.30 0.30}

test input-missing-1 {a missing sample file fails} -body {
    code_errors::read_samples [file join $cases no_such_samples.txt]
} -returnCodes error -match glob -result {*missing*}

test input-garbled-1 {an unknown range name fails} -body {
    code_errors::read_samples [file join $cases samples_garbled.txt]
} -returnCodes error -match glob -result {*line 2 is not*}

test input-no-scale-1 {a range with no code 63 fails} -body {
    code_errors::count [code_errors::read_samples [file join $cases samples_no_full_scale.txt]]
} -returnCodes error -match glob -result {*high range has no code-63 sample*}

test input-empty-1 {an empty sample file fails} -body {
    code_errors::read_samples [file join $cases sweep_empty.txt]
} -returnCodes error -match glob -result {*no samples*}

cleanupTests
