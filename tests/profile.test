package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts profile.tcl]

set scratch [makeDirectory profile_scratch]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# SAMPLE FOLDERS
# Each sample is an ideal 25.4 uA ramp with an error of its own at code 32 only. The
# endpoint line does not move, so the INL at code 32 is that error and elsewhere zero.
proc write_sample {folder name error gmid} {
    set path [file join $folder $name]
    file mkdir $path
    set stream [open [file join $path sweep_low.txt] w]
    for {set code 0} {$code < 64} {incr code} {
        set current [expr {$code * 25.4e-6}]
        if {$code == 32} {
            set current [expr {$current + $error * 25.4e-6}]
        }
        puts $stream [format "%.10e %.10e" $code $current]
    }
    close $stream
    set stream [open [file join $path gmid_low.txt] w]
    puts $stream $gmid
    close $stream
}

# Samples whose INL at each code is a fixed multiple of the predicted spread, so that the
# spread over the samples is a known multiple of the prediction at every code.
proc write_scaled {folder multiples gmid} {
    set sigma_u [profile::sigma_unit $gmid]
    set index 0
    foreach multiple $multiples {
        set path [file join $folder s$index]
        file mkdir $path
        set stream [open [file join $path sweep_low.txt] w]
        for {set code 0} {$code < 64} {incr code} {
            set error [expr {$multiple * [profile::predicted $code $sigma_u]}]
            puts $stream [format "%.10e %.12e" $code [expr {($code + $error) * 25.4e-6}]]
        }
        close $stream
        set stream [open [file join $path gmid_low.txt] w]
        puts $stream $gmid
        close $stream
        incr index
    }
}

# A sweep folder from unit steps switched in the given order (a list of bits by code).
proc write_steps {folder name steps order} {
    set path [file join $folder $name]
    file mkdir $path
    set stream [open [file join $path sweep_low.txt] w]
    set current 1e-9
    puts $stream [format "%.10e %.12e" 0 $current]
    set code 1
    foreach bit $order {
        set current [expr {$current + [lindex $steps $bit]}]
        puts $stream [format "%.10e %.12e" $code $current]
        incr code
    }
    close $stream
    set stream [open [file join $path gmid_low.txt] w]
    puts $stream 10
    close $stream
}

# A fixture with two static cores, each a list of bits by the code they switch in at.
proc write_fixture {path cores} {
    set stream [open $path w]
    puts $stream "* fixture for the order tests"
    foreach {name order} $cores {
        puts $stream ".subckt $name code range iout iref avdd dvdd gb gc"
        puts $stream "brng rng 0 v = 'v(avdd) * (v(range) > 0.5 ? 1 : 0)'"
        for {set bit 0} {$bit < 63} {incr bit} {
            set share "min(max(v(code) - [lsearch -exact $order $bit], 0), 1)"
            puts $stream "bon$bit non$bit 0 v = 'v(avdd) * $share'"
            puts $stream "boff$bit noff$bit 0 v = 'v(vgoff) * (1 - $share)'"
        }
        puts $stream ".ends $name"
    }
    close $stream
    return $path
}

set thermometer {}
for {set bit 0} {$bit < 63} {incr bit} {
    lappend thermometer $bit
}
set reversed [lreverse $thermometer]
set turned [concat 0 [lreverse [lrange $thermometer 1 end]]]
# Bits 0 to 20 in thermometer order, then every third of the rest. Bit 0 comes first in
# every order but the reversed one.
set mixed [lrange $thermometer 0 20]
foreach offset {0 1 2} {
    for {set bit [expr {21 + $offset}]} {$bit < 63} {incr bit 3} {
        lappend mixed $bit
    }
}

proc read_text {path} {
    set stream [open $path r]
    set text [read $stream]
    close $stream
    return $text
}

# KNOWN ANSWERS
test band-1 {40 samples give the 0.716 to 1.296 band of a 99 % interval} -body {
    lassign [profile::band 40] low high
    list [near $low 0.716 0.002] [near $high 1.296 0.002]
} -result {1 1}

test band-2 {the band narrows with more samples, and its edges are not swapped} -body {
    lassign [profile::band 200] low high
    list [expr {$low > 0.716 && $low < 1}] [expr {$high < 1.296 && $high > 1}]
} -result {1 1}

test sigma-unit-1 {gm/ID 10 /V gives 1.308 % for 28.8 um^2, not twice or half} -body {
    near [expr {100 * [profile::sigma_unit 10]}] 1.3077 0.001
} -result 1

test sigma-unit-2 {a larger gm/ID gives a larger unit sigma} -body {
    expr {[profile::sigma_unit 12] > [profile::sigma_unit 8]}
} -result 1

test predicted-1 {mid-code spread is sqrt(32 * 31 / 63) sigma_u} -body {
    near [profile::predicted 32 0.01] 0.039684 1e-5
} -result 1

test predicted-2 {the prediction is zero at both ends and symmetric} -body {
    list [profile::predicted 0 0.01] [profile::predicted 63 0.01] \
        [near [profile::predicted 16 0.01] [profile::predicted 47 0.01] 1e-12]
} -result {0.0 0.0 1}

test spread-1 {spread about the mean with n - 1, per code} -body {
    set spreads [profile::spread {{1 0} {2 0} {3 6}}]
    list [near [lindex $spreads 0] 1.0 1e-12] [near [lindex $spreads 1] [expr {sqrt(12)}] 1e-12]
} -result {1 1}

test spread-2 {the order of the samples does not change the spread} -body {
    expr {[profile::spread {{3 6} {1 0} {2 0}}] eq [profile::spread {{1 0} {2 0} {3 6}}]}
} -result 1

test collect-1 {the code-32 error of each sample folder reaches the profile} -setup {
    set folder [file join $scratch known]
    file delete -force $folder
    write_sample $folder s1 0.1 10
    write_sample $folder s2 -0.1 10
    write_sample $folder s3 0.0 10
} -body {
    lassign [profile::collect $folder] profiles gmids
    set spreads [profile::spread $profiles]
    list [llength $profiles] [near [lindex $spreads 32] 0.1 1e-6] \
        [near [lindex $spreads 10] 0 1e-9] $gmids
} -result {3 1 1 {10 10 10}}

# WHOLE-CURVE RATIO
test curve-1 {spreads at 1.2 times the prediction give a ratio of 1.2} -body {
    set spreads {}
    for {set code 0} {$code < 64} {incr code} {
        lappend spreads [expr {1.2 * [profile::predicted $code 0.013]}]
    }
    format %.6f [profile::curve $spreads 0.013]
} -result 1.200000

test curve-2 {only codes 8 to 55 count, each with the same weight} -body {
    set spreads {}
    for {set code 0} {$code < 64} {incr code} {
        set multiple [expr {$code < 8 || $code > 55 ? 5.0 : ($code == 8 ? 1.0 + 48 * 0.5 : 1.0)}]
        lappend spreads [expr {$multiple * [profile::predicted $code 0.013]}]
    }
    format %.6f [profile::curve $spreads 0.013]
} -result 1.500000

test curve-3 {a profile that stops short of code 55 fails} -body {
    profile::curve [lrepeat 40 0.05] 0.013
} -returnCodes error -match glob -result {*too few*}

test gaussian-1 {the draws have mean 0 and sigma 1, not 2 or 0.5} -body {
    expr {srand(5)}
    set sum 0.0
    set square 0.0
    set count 20000
    for {set index 0} {$index < $count} {incr index} {
        set value [profile::gaussian]
        set sum [expr {$sum + $value}]
        set square [expr {$square + $value * $value}]
    }
    set mean [expr {$sum / $count}]
    list [expr {abs($mean) < 0.03}] [near [expr {sqrt($square / $count - $mean ** 2)}] 1.0 0.03]
} -result {1 1}

test curve-band-1 {50 samples of ideal units: median near 1, band about 0.1 to 0.2 each side} -body {
    lassign [profile::curve_band 50 0.013 200 1] low high median
    list [expr {$median > 0.97 && $median < 1.02}] \
        [expr {1 - $low > 0.08 && 1 - $low < 0.25}] [expr {$high - 1 > 0.08 && $high - 1 < 0.25}]
} -result {1 1 1}

test curve-band-2 {more samples narrow the band; the edges are not swapped} -body {
    lassign [profile::curve_band 25 0.013 200 1] low_few high_few
    lassign [profile::curve_band 100 0.013 200 1] low_many high_many
    list [expr {$low_few < $low_many && $low_many < 1}] [expr {$high_few > $high_many && $high_many > 1}]
} -result {1 1}

test curve-band-3 {the seed fixes the band} -body {
    set first [profile::curve_band 10 0.013 200 7]
    set again [profile::curve_band 10 0.013 200 7]
    set other [profile::curve_band 10 0.013 200 8]
    list [expr {$first eq $again}] [expr {$first ne $other}]
} -result {1 1}

# 41 samples at -20 to 20 times a step whose spread is the wanted multiple.
proc spread_multiples {multiple} {
    set step [expr {$multiple / sqrt(41 * 20 * 21 / 3.0 / 40)}]
    set result {}
    for {set index -20} {$index <= 20} {incr index} {
        lappend result [expr {$index * $step}]
    }
    return $result
}

test record-1 {a set at 1.2 times the prediction is recorded at 1.2 and outside its band} -setup {
    set folder [file join $scratch scaled]
    file delete -force $folder
    write_scaled $folder [spread_multiples 1.2] 10
    set saved $profile::trials
    set profile::trials 200
} -body {
    profile::record $folder [file join $scratch scaled.txt] ""
    set text [read_text [file join $scratch scaled.txt]]
    list [regexp {mean over codes 8 to 55: 1\.200, 99 % band} $text] \
        [regexp {# code sigma_lsb predicted_lsb} $text]
} -cleanup {
    set profile::trials $saved
} -output {*profile.curve_ratio = 1.2000*profile.curve_in_band = 0*} -match glob -result {1 1}

test record-2 {a set at the prediction is inside its band} -setup {
    set folder [file join $scratch unscaled]
    file delete -force $folder
    write_scaled $folder [spread_multiples 1.0] 10
    set saved $profile::trials
    set profile::trials 200
} -body {
    profile::record $folder [file join $scratch unscaled.txt] ""
} -cleanup {
    set profile::trials $saved
} -output {*profile.curve_ratio = 1.0000*profile.curve_in_band = 1*} -match glob

# SWITCHING ORDER
test order-1 {a fixture's thresholds give its bits in switching order} -body {
    set path [write_fixture [file join $scratch fixture.spice] \
        [list static_core $thermometer static_core_permuted $mixed]]
    list [expr {[profile::switching_order $path static_core] eq $thermometer}] \
        [expr {[profile::switching_order $path static_core_permuted] eq $mixed}]
} -result {1 1}

test resum-1 {unit steps summed again in another order} -body {
    list [profile::resum {0 1 3 6} {0 1 2} {2 0 1}] [profile::resum {0 3 4 6} {2 0 1} {0 1 2}]
} -result {{0 3 4 6} {0 1 3 6}}

test order-record-1 {the same steps in two orders: rebuilt sweeps match, ratios follow the order} -setup {
    set plain [file join $scratch order_plain]
    set permuted [file join $scratch order_permuted]
    file delete -force $plain $permuted
    set fixture [write_fixture [file join $scratch order_fixture.spice] \
        [list static_core $thermometer static_core_permuted $turned]]
    # The lower half of the units in thermometer order is high in sample a and low in b.
    foreach name {a b c} sign {1 -1 0} {
        set steps {}
        for {set bit 0} {$bit < 63} {incr bit} {
            lappend steps [expr {25.4e-6 * (1 + ($bit < 32 ? $sign : 0) * 0.02 + 0.001 * (($bit * 7) % 5))}]
        }
        write_steps $plain $name $steps $thermometer
        write_steps $permuted $name $steps $turned
    }
    set saved $profile::trials
    set profile::trials 200
} -body {
    profile::order_record $plain $permuted $fixture [file join $scratch order.txt] ""
    set text [read_text [file join $scratch order.txt]]
    regexp {thermometer ([0-9.]+)\n#   permuted ([0-9.]+)\n#   permuted_in_thermometer_order ([0-9.]+)\n#   thermometer_in_permuted_order ([0-9.]+)} \
        $text -> plain_ratio permuted_ratio back forth
    list [expr {$plain_ratio eq $back}] [expr {$permuted_ratio eq $forth}] \
        [expr {$plain_ratio > 0}] [regexp {agree to 0\.0e\+00} $text]
} -cleanup {
    set profile::trials $saved
} -output {*order.rebuilt_difference_lsb = *} -match glob -result {1 1 1 1}

test order-record-2 {known ratios: one pair of errors switched at other codes} -setup {
    set plain [file join $scratch pair_plain]
    set permuted [file join $scratch pair_permuted]
    file delete -force $plain $permuted
    set fixture [write_fixture [file join $scratch pair_fixture.spice] \
        [list static_core $thermometer static_core_permuted $turned]]
    # Bit 1 carries +x and bit 31 -x, so the INL is x from code 2 to 31 in thermometer
    # order and -x from code 33 to 62 in the turned order, where bit 31 switches at 32.
    set lsb 25.4e-6
    set x 0.05
    foreach name {a b c} sign {1 -1 0} {
        set steps [lrepeat 63 $lsb]
        lset steps 1 [expr {$lsb * (1 + $sign * $x)}]
        lset steps 31 [expr {$lsb * (1 - $sign * $x)}]
        write_steps $plain $name $steps $thermometer
        write_steps $permuted $name $steps $turned
    }
    set saved $profile::trials
    set profile::trials 200
} -body {
    profile::order_record $plain $permuted $fixture [file join $scratch pair.txt] ""
} -cleanup {
    set profile::trials $saved
} -output [apply {{} {
    set sigma_u [profile::sigma_unit 10]
    set early 0.0
    set late 0.0
    for {set code 8} {$code <= 55} {incr code} {
        set ratio [expr {0.05 / [profile::predicted $code $sigma_u] / 48}]
        if {$code <= 31} {
            set early [expr {$early + $ratio}]
        } elseif {$code >= 33} {
            set late [expr {$late + $ratio}]
        }
    }
    format "*order.thermometer_ratio = %.4f\norder.permuted_ratio = %.4f\n*" $early $late
}}] -match glob

# INPUTS THAT MUST FAIL
test missing-1 {a folder with no samples fails} -body {
    profile::collect [file join $scratch nowhere]
} -returnCodes error -match glob -result {no sample folder*}

test missing-2 {a sample without its gm/ID file fails} -setup {
    set folder [file join $scratch nogmid]
    file delete -force $folder
    write_sample $folder s1 0.1 10
    file delete [file join $folder s1 gmid_low.txt]
} -body {
    profile::collect $folder
} -returnCodes error -match glob -result {*gmid_low.txt is missing}

test garbled-1 {a gm/ID of nan fails} -setup {
    set folder [file join $scratch nangmid]
    file delete -force $folder
    write_sample $folder s1 0.1 nan
} -body {
    profile::collect $folder
} -returnCodes error -match glob -result {*does not hold one number*}

test garbled-2 {an implausible gm/ID fails} -body {
    profile::sigma_unit 0
} -returnCodes error -match glob -result {*not a plausible value*}

test few-1 {two samples are too few} -body {
    profile::spread {{1 2} {3 4}}
} -returnCodes error -match glob -result {*too few*}

test order-missing-1 {a fixture without the permuted core fails} -body {
    profile::switching_order [write_fixture [file join $scratch one_core.spice] \
        [list static_core $thermometer]] static_core_permuted
} -returnCodes error -match glob -result {*has no .subckt static_core_permuted}

test order-missing-2 {a fixture that is not there fails} -body {
    profile::switching_order [file join $scratch nofixture.spice] static_core
} -returnCodes error -match glob -result {*is missing}

test order-garbled-1 {two bits at one code fail} -setup {
    set path [write_fixture [file join $scratch twice.spice] [list static_core $thermometer]]
    set text [string map {"v(code) - 5, 0)" "v(code) - 4, 0)"} [read_text $path]]
    set stream [open $path w]
    puts $stream $text
    close $stream
} -body {
    profile::switching_order $path static_core
} -returnCodes error -match glob -result {*not part of one order*}

test order-garbled-2 {a threshold that is not a whole code fails} -setup {
    set path [write_fixture [file join $scratch half.spice] [list static_core $thermometer]]
    set text [string map {"v(code) - 7, 0)" "v(code) - 7.5, 0)"} [read_text $path]]
    set stream [open $path w]
    puts $stream $text
    close $stream
} -body {
    profile::switching_order $path static_core
} -returnCodes error -match glob -result {*no threshold in bon7 *}

test order-garbled-3 {a core that switches only 62 bits fails} -setup {
    set path [write_fixture [file join $scratch short.spice] [list static_core $thermometer]]
    set lines [lsearch -all -inline -not -regexp [split [read_text $path] \n] {^bon62 }]
    set stream [open $path w]
    puts $stream [join $lines \n]
    close $stream
} -body {
    profile::switching_order $path static_core
} -returnCodes error -match glob -result {*switches 62 bits, not 63}

test order-draws-1 {a permuted sweep whose full scale differs has other draws and fails} -setup {
    set plain [file join $scratch draws_plain]
    set permuted [file join $scratch draws_permuted]
    file delete -force $plain $permuted
    set fixture [write_fixture [file join $scratch draws_fixture.spice] \
        [list static_core $thermometer static_core_permuted $mixed]]
    foreach name {a b c} {
        set steps [lrepeat 63 25.4e-6]
        write_steps $plain $name $steps $thermometer
        if {$name eq "b"} {
            lset steps 40 25.5e-6
        }
        write_steps $permuted $name $steps $mixed
    }
} -body {
    profile::order_record $plain $permuted $fixture [file join $scratch draws.txt] ""
} -returnCodes error -match glob -result {b: full scale * so the draws differ}

test order-draws-2 {sets of different samples fail} -setup {
    file delete -force [file join $permuted c]
    write_steps $permuted d [lrepeat 63 25.4e-6] $mixed
} -body {
    profile::order_record $plain $permuted $fixture [file join $scratch draws.txt] ""
} -returnCodes error -match glob -result {*do not hold the same samples}

test order-first-1 {a permuted core that does not switch bit 0 first fails} -setup {
    set fixture [write_fixture [file join $scratch reversed_fixture.spice] \
        [list static_core $thermometer static_core_permuted $reversed]]
} -body {
    profile::order_record $plain $plain $fixture [file join $scratch draws.txt] ""
} -returnCodes error -match glob -result {bit 0 does not switch first*}

test curve-band-garbled-1 {a unit sigma of nan fails} -body {
    profile::curve_band 200 nan 200 1
} -returnCodes error -match glob -result {*not a plausible fraction}

test curve-band-few-1 {fewer than 200 trials are too few for a 99 % band} -body {
    profile::curve_band 200 0.013 100 1
} -returnCodes error -match glob -result {*too few*}

cleanupTests
