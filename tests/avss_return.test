package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts avss_return.tcl]

set cases [file join $here cases]
set scratch [makeDirectory avss_scratch]

proc run_record {name resistances} {
    set out [file join $::scratch $name.txt]
    avss_return::main [list [file join $::cases $name.log] $out {*}$resistances]
    set stream [open $out]
    set text [read -nonewline $stream]
    close $stream
    return $text
}

proc figure {text name} {
    regexp -line "^$name = (\\S+)\$" $text -> value
    return $value
}

# KNOWN ANSWERS
# The known case falls by exactly 2 %, 4 % and 0.1 for each ohm, its runs out of order.
test known-1 {shift per ohm of each figure, with its sign} -body {
    set text [run_record avss_return_known {0 0.1 0.3 1.0}]
    list [figure $text fs_error_low_pct_per_ohm] [figure $text fs_error_high_pct_per_ohm] \
        [figure $text range_ratio_per_ohm]
} -result {-2 -4 -0.1}

test known-2 {rows are sorted by resistance and keep every figure} -body {
    set text [run_record avss_return_known {1.0 0 0.3 0.1}]
    lrange [split $text \n] 4 7
} -result {{0 -0.3 -0.5 4.0 1e-05 1e-05} {0.1 -0.5 -0.9 3.99 1e-05 1e-05} {0.3 -0.9 -1.7 3.97 1e-05 2e-05} {1 -2.3 -4.5 3.9 2e-05 3e-05}}

test known-3 {the record names its corner and its target} -body {
    set text [run_record avss_return_known {0 1}]
    list [string match "*at tt,*" $text] [string match "*make avss-return*" $text]
} -result {1 1}

test slope-1 {least-squares slope through points off a line} -body {
    avss_return::slope {{0 0} {1 1} {2 4}}
} -result 2.0

test slope-2 {integer resistances are not divided as integers} -body {
    avss_return::slope {{0 0.0} {1 -3.0}}
} -result -3.0

test slope-3 {one resistance gives no slope} -body {
    avss_return::slope {{0.5 1.0} {0.5 2.0}}
} -returnCodes error -match glob -result {*two different resistances*}

# INPUTS THAT MUST FAIL
test missing-1 {a missing log fails} -body {
    run_record avss_return_none {0 1}
} -returnCodes error -match glob -result {*missing*}

test missing-2 {a resistance without its run fails} -body {
    run_record avss_return_no_0p3 {0 0.1 0.3 1.0}
} -returnCodes error -match glob -result {*no run at ravss=0.3*}

test missing-3 {a run without one of its figures fails} -body {
    run_record avss_return_no_figure {0 0.1 0.3 1.0}
} -returnCodes error -match glob -result {*ravss=0.3 has no fs_error_low_pct*}

test missing-4 {a sweep without the zero reference fails} -body {
    run_record avss_return_known {0.1 0.3 1.0}
} -returnCodes error -match glob -result {*must include 0*}

test garbled-1 {a figure without its equals sign fails} -body {
    run_record avss_return_garbled {0 0.1 0.3 1.0}
} -returnCodes error -match glob -result {*unreadable figure 'range_ratio 3.99'*}

test garbled-2 {a figure that is not a number fails} -body {
    run_record avss_return_nan {0 0.1 0.3 1.0}
} -returnCodes error -match glob -result {*fs_error_high_pct = nan is not a finite number*}

test garbled-3 {runs at two corners fail} -body {
    run_record avss_return_two_corners {0 0.1 0.3 1.0}
} -returnCodes error -match glob -result {*one corner, found 2*}

test garbled-4 {a log with no run line fails} -setup {
    set stream [open [file join $scratch empty.log] w]
    puts $stream "Not a sign-off."
    close $stream
} -body {
    avss_return::main [list [file join $scratch empty.log] [file join $scratch empty.txt] 0 1]
} -returnCodes error -match glob -result {*one corner, found 0*}

cleanupTests
