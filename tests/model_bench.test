package require tcltest 2
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts model_bench.tcl]

set scratch [makeDirectory model_bench_scratch]

# Codes 0 to 63 of equal steps of lsb, with extra current added from a code upwards.
proc ramp {lsb {extra {}}} {
    set currents {}
    for {set code 0} {$code < 64} {incr code} {
        set current [expr {$code * $lsb}]
        dict for {from amount} $extra {
            if {$code >= $from} {
                set current [expr {$current + $amount}]
            }
        }
        lappend currents $current
    }
    return $currents
}

# UNIT CURRENTS
test units-1 {unit k is the step from code k to k + 1, so a double unit 39 shows at code 40} -body {
    set units [modelbench::unit_currents [ramp 25e-6 {40 25e-6}]]
    list [llength $units] [format %.3g [lindex $units 38]] [format %.3g [lindex $units 39]] \
        [format %.3g [lindex $units 40]]
} -result {63 2.5e-05 5e-05 2.5e-05}

test units-2 {a dead unit is kept as measured, in either direction of its error} -body {
    list [format %.3g [lindex [modelbench::unit_currents [ramp 25e-6 {12 -25e-6}]] 11]] \
        [format %.3g [lindex [modelbench::unit_currents [ramp 25e-6 {30 -30e-6}]] 29]]
} -result {0 -5e-06}

test units-4 {a sweep short of 64 codes is refused} -body {
    modelbench::unit_currents [lrange [ramp 25e-6] 0 62]
} -returnCodes error -result {a sweep of 63 codes, not 64}

# PARAMETERS
test parameters-1 {full scale is code 63 of each range, and the ranges are not swapped} -body {
    set parameters [modelbench::parameters [ramp 25e-6] [ramp 100e-6] 1e-7 4e-7 3.5e-8]
    list [dict get $parameters v_ref] [format %.4g [dict get $parameters fs_low]] \
        [format %.4g [dict get $parameters fs_high]] [dict get $parameters gout_low] \
        [dict get $parameters gout_high] [dict get $parameters tau] \
        [format %.3g [dict get $parameters unit_low_62]] [format %.3g [dict get $parameters unit_high_0]]
} -result {2.0 0.001575 0.0063 1e-7 4e-7 3.5e-8 2.5e-05 0.0001}

test parameters-2 {a time constant that is not above zero is refused} -body {
    modelbench::parameters [ramp 25e-6] [ramp 100e-6] 1e-7 4e-7 -3.5e-8
} -returnCodes error -result {tau is -3.5e-8, not above zero}

test parameters-3 {a garbled conductance is refused} -body {
    modelbench::parameters [ramp 25e-6] [ramp 100e-6] nan 4e-7 3.5e-8
} -returnCodes error -result {gout_low is not a number: nan}

test parameters-4 {the written file holds every name once and reads back} -body {
    set path [file join $scratch model.params]
    modelbench::write_parameters $path [modelbench::parameters [ramp 25e-6] [ramp 100e-6] 1e-7 4e-7 3.5e-8]
    set stream [open $path r]
    set names {}
    set fs_high ""
    foreach line [split [read $stream] \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> name value]} {
            lappend names $name
            if {$name eq "fs_high"} {
                set fs_high $value
            }
        }
    }
    close $stream
    list [llength $names] [llength [lsort -unique $names]] [expr {$fs_high}]
} -result {132 132 0.0063}

# PRINTED FIGURES
test figures-1 {names are read from name = value lines among others} -body {
    modelbench::figures "model/kohl_sink_model_tb.sv: note\nfs_low_led_ma = 1.5958\nv_low_led = 2.32\n" {fs_low_led_ma v_low_led}
} -result {fs_low_led_ma 1.5958 v_low_led 2.32}

test figures-2 {a missing figure fails} -body {
    modelbench::figures "fs_low_led_ma = 1.5958\n" {fs_low_led_ma fs_high_led_ma}
} -returnCodes error -result {fs_high_led_ma is not printed}

test figures-3 {a garbled figure fails} -body {
    modelbench::figures "fs_low_led_ma = nan\n" {fs_low_led_ma}
} -returnCodes error -result {fs_low_led_ma is not a number: nan}

test figures-4 {a figure printed twice fails} -body {
    modelbench::figures "fs_low_led_ma = 1.6\nfs_low_led_ma = 1.7\n" {fs_low_led_ma}
} -returnCodes error -result {fs_low_led_ma is printed twice}

# AGREEMENT
test agreement-1 {a model 1 % high reads +1, against the transistors, not the model} -body {
    format %.6f [modelbench::agreement 6.464 6.4]
} -result 1.000000

test agreement-2 {a model low reads negative} -body {
    format %.6f [modelbench::agreement 1.584 1.6]
} -result -1.000000

test agreement-3 {the worse range is judged, in either order and either sign} -body {
    list [modelbench::worst_agreement {0.2 -0.7}] [modelbench::worst_agreement {-0.7 0.2}] \
        [modelbench::worst_agreement {0.9 -0.3}] [modelbench::worst_agreement {-0.3 0.9}]
} -result {0.7 0.7 0.9 0.9}

test agreement-4 {a transistor full scale that is not above zero fails} -body {
    modelbench::agreement 1.6 0
} -returnCodes error -result {transistor full scale 0 is not above zero}

test agreement-5 {a garbled full scale fails} -body {
    modelbench::agreement 1.6 inf
} -returnCodes error -result {full scale 1.6 or inf is not a number}

# LOGS
test log-1 {a time-step failure in a run's log fails the bench} -body {
    set folder [file join $scratch step]
    file mkdir $folder
    set stream [open [file join $folder run.log] w]
    puts $stream "Initial Transient Solution\nError: Timestep too small; time = 1.2e-07"
    close $stream
    modelbench::check_log $folder
} -returnCodes error -match glob -result {step: Error: Timestep too small*}

test log-2 {a missing log fails} -body {
    modelbench::check_log [file join $scratch nothing]
} -returnCodes error -match glob -result {couldn't open*}

# MODES
test mode-1 {a mode other than whole or units is refused before any run} -setup {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        set ::env($name) [file join $scratch nothing]
    }
} -body {
    modelbench::main sweep
} -returnCodes error -result {unknown mode sweep: whole or units}

cleanupTests
