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

cleanupTests
