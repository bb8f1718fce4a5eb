package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts static_difference.tcl]

set scratch [makeDirectory static_scratch]

proc write_static {path lsb {offsets {}}} {
    set stream [open $path w]
    for {set code 0} {$code < 64} {incr code} {
        set current [expr {$code * $lsb}]
        if {[dict exists $offsets $code]} {
            set current [expr {$current + [dict get $offsets $code] * $lsb}]
        }
        puts $stream [format "%.10e %.10e" $code $current]
    }
    close $stream
    return $path
}

proc write_samples {path lines} {
    set stream [open $path w]
    puts $stream "# range code current"
    puts $stream [join $lines \n]
    close $stream
    return $path
}

set low [write_static [file join $scratch low.txt] 25.4e-6]
set high [write_static [file join $scratch high.txt] 101.6e-6]

# KNOWN ANSWERS
test known-1 {a low-range sample 1.27 uA above its static value reads 0.05 LSB, not 0.0125} -body {
    set samples [code_errors::read_samples [write_samples [file join $scratch s1.txt] \
        [list "low 10 [expr {10 * 25.4e-6 + 1.27e-6}]" "high 10 [expr {10 * 101.6e-6}]"]]]
    lassign [static_difference::worst $samples [dict create low [linearity::read_sweep $low] \
        high [linearity::read_sweep $high]]] difference range code
    list [format %.4f $difference] $range $code
} -result {0.0500 low 10}

test known-2 {a high-range sample below its static value is negative, in high-range LSB} -body {
    set samples [code_errors::read_samples [write_samples [file join $scratch s2.txt] \
        [list "high 40 [expr {40 * 101.6e-6 - 5.08e-6}]"]]]
    lassign [static_difference::worst $samples [dict create low [linearity::read_sweep $low] \
        high [linearity::read_sweep $high]]] difference range code
    list [format %.4f $difference] $range $code
} -result {-0.0500 high 40}

# WORST OF UNEQUAL VALUES, BOTH ORDERS
set statics [dict create low [linearity::read_sweep $low] high [linearity::read_sweep $high]]
set small [list low 5 [expr {5 * 25.4e-6 + 0.5e-6}]]
set large [list low 6 [expr {6 * 25.4e-6 - 2.0e-6}]]
test worst-1 {the larger miss wins when it comes last} -body {
    lindex [static_difference::worst [list $small $large] $statics] 2
} -result 6
test worst-2 {the larger miss wins when it comes first} -body {
    lindex [static_difference::worst [list $large $small] $statics] 2
} -result 6

# INPUTS THAT MUST FAIL
test missing-1 {a missing static sweep fails} -body {
    static_difference::main [list [file join $scratch s1.txt] [file join $scratch none.txt] $high]
} -returnCodes error -match glob -result {*missing*}

test missing-2 {a static sweep without every code fails} -setup {
    set stream [open [file join $scratch short.txt] w]
    puts $stream "0 0\n1 25.4e-6"
    close $stream
} -body {
    static_difference::main [list [file join $scratch s1.txt] [file join $scratch short.txt] $high]
} -returnCodes error -match glob -result {*no settled row*}

test garbled-1 {a garbled sample line fails} -body {
    static_difference::main [list [write_samples [file join $scratch bad.txt] {"low ten 1e-3"}] $low $high]
} -returnCodes error -match glob -result {*line*}

cleanupTests
