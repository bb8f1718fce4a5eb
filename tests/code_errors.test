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
        foreach code [concat $codes [lreverse $codes]] {
            set error 0.0
            if {[dict exists $extra $range,$code]} {
                set error [dict get $extra $range,$code]
            }
            lappend samples [list $range $code [expr {($code + $error) * $lsb}]]
        }
    }
    return $samples
}

# Sweep segments as run_segments.sh joins them, each under its deck's header line.
proc segment {range direction} {
    set codes {}
    for {set code 0} {$code < 64} {incr code} {
        lappend codes $code
    }
    if {$direction eq "down"} {
        set codes [lreverse $codes]
    }
    set scale [expr {$range eq "low" ? 1.6002e-3 : 6.4008e-3}]
    return [lmap code $codes {list $range $code [expr {$code * $scale / 63.0}]}]
}

proc write_samples {path segments} {
    set stream [open $path w]
    foreach samples $segments {
        puts $stream "# range code current"
        foreach sample $samples {
            puts $stream [join $sample]
        }
    }
    close $stream
    return $path
}

set scratch [makeDirectory code_errors_scratch]
set script [file join [file dirname [file normalize [info script]]] .. scripts code_errors.tcl]
set bench [file join [file dirname [file normalize [info script]]] .. bench]
set names {{low up} {low down} {high up} {high down}}
set whole [lmap name $names {segment {*}$name}]

test count-1 {an ideal run has no code errors} -body {
    lindex [code_errors::count [ramp]] 0
} -result 0

# Every code is sampled twice, on the way up and on the way down.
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

# EXPECTED RUNS
test run-1 {a whole sweep passes in any segment order, named or not} -body {
    set path [write_samples [file join $scratch whole.txt] $whole]
    set shuffled [write_samples [file join $scratch shuffled.txt] [lmap index {3 0 2 1} {lindex $whole $index}]]
    list [code_errors::check_run $path [code_errors::read_samples $path] sweep] \
        [code_errors::check_run $shuffled [code_errors::read_samples $shuffled]]
} -result {sweep sweep}

test run-2 {each lost segment fails, named} -body {
    lmap index {0 1 2 3} {
        set path [write_samples [file join $scratch lost.txt] [lreplace $whole $index $index]]
        catch {code_errors::check_run $path [code_errors::read_samples $path] sweep} message
        regexp -inline {(low|high) (up|down) is missing \([a-z]+ [0-9]+ to [0-9]+\)} $message
    }
} -result {{{low up is missing (low 0 to 63)} low up} {{low down is missing (low 63 to 0)} low down} {{high up is missing (high 0 to 63)} high up} {{high down is missing (high 63 to 0)} high down}}

test run-3 {a segment cut short names the codes it lacks} -body {
    set path [write_samples [file join $scratch short.txt] [lreplace $whole 3 3 [lrange [lindex $whole 3] 0 43]]]
    code_errors::check_run $path [code_errors::read_samples $path]
} -returnCodes error -match glob -result {*short.txt matches no run*high down stops after 44 of 64 samples, missing high 19 to 0}

test run-4 {one lost code inside a segment is named alone} -body {
    set path [write_samples [file join $scratch gap.txt] [lreplace $whole 1 1 [lreplace [lindex $whole 1] 36 36]]]
    code_errors::check_run $path [code_errors::read_samples $path] sweep
} -returnCodes error -result "[file join $scratch gap.txt] does not hold the whole sweep run, low down lacks low 27"

test run-5 {a segment given twice in place of another fails} -body {
    set path [write_samples [file join $scratch twice.txt] [lreplace $whole 1 1 [lindex $whole 0]]]
    code_errors::check_run $path [code_errors::read_samples $path] sweep
} -returnCodes error -match glob -result {*low down*lines 67 to 129 are in no expected segment*}

test run-6 {the dac_steps sequence passes, but not as a sweep} -body {
    set path [file join $cases samples_steps.txt]
    set samples [code_errors::read_samples $path]
    list [code_errors::check_run $path $samples] [code_errors::check_run $path $samples steps] \
        [catch {code_errors::check_run $path $samples sweep}]
} -result {steps steps 1}

test run-7 {an unknown run name fails} -body {
    code_errors::check_run x {} nokit
} -returnCodes error -match glob -result {no run named nokit*}

# The expected runs must be the ones the committed decks sample.
proc deck_samples {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return [lmap {line range code} [regexp -all -inline -line {^echo "(low|high) ([0-9]+) \$&sample"} $text] {
        list $range $code
    }]
}

test run-8 {the sweep segments are those of bench/dac_sweep_*.sp} -body {
    set decks [lsort [glob -directory $bench dac_sweep_*.sp]]
    list [lmap deck $decks {file tail $deck}] [lmap deck $decks {
        regexp {dac_sweep_(\w+)_(\w+)\.sp$} $deck -> range direction
        expr {[deck_samples $deck] eq [dict get $code_errors::runs sweep "$range $direction"]}
    }]
} -result {{dac_sweep_high_down.sp dac_sweep_high_up.sp dac_sweep_low_down.sp dac_sweep_low_up.sp} {1 1 1 1}}

test run-9 {the steps sequence is that of bench/dac_steps.sp} -body {
    expr {[deck_samples [file join $bench dac_steps.sp]] eq [dict get $code_errors::runs steps "steps sequence"]}
} -result 1

# COMMAND LINE
test main-1 {a whole sweep prints its figures and exits 0} -body {
    set output [exec tclsh $script [write_samples [file join $scratch whole.txt] $whole] sweep]
    list [regexp -line {^code_errors = 0$} $output] [regexp -line {^samples = 256$} $output]
} -result {1 1}

test main-2 {three low-range samples fail with a non-zero exit, named or not} -body {
    set path [file join $cases samples_three_low.txt]
    list [catch {exec tclsh $script $path} first] [string match "code_errors: *matches no run*" $first] \
        [catch {exec tclsh $script $path sweep} second] \
        [string match "*low up stops after 3 of 64 samples, missing low 3 to 63;*high down is missing*" $second]
} -result {1 1 1 1}

# NON-NUMBERS
test input-nan-1 {a current of nan fails, naming file and line} -body {
    code_errors::read_samples [file join $cases samples_nan.txt]
} -returnCodes error -match glob -result {*samples_nan.txt line 3 is not*}

test input-inf-1 {a current of inf fails, naming file and line} -body {
    code_errors::read_samples [file join $cases samples_inf.txt]
} -returnCodes error -match glob -result {*samples_inf.txt line 2 is not*}

test input-code-1 {a code written in hex fails} -body {
    code_errors::read_samples [file join $cases samples_bad_code.txt]
} -returnCodes error -match glob -result {*samples_bad_code.txt line 2 is not*}

test input-code-2 {a code above 63 fails} -body {
    code_errors::read_samples [file join $cases samples_code_64.txt]
} -returnCodes error -match glob -result {*samples_code_64.txt line 1 is not*}

cleanupTests
