#!/usr/bin/env tclsh
# The model bench: measures the real-number model's parameters on the transistors at one
# corner, runs the model with them and compares its full scale at the bench LED with the
# whole circuit's.
#
# Run by signoff as a command bench from the project's root, with SIGNOFF_HEADER,
# SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_TEMP set. The decks bench/model_static.sp (code
# sweeps and output points of the static core) and bench/model_step.sp (whole-circuit
# step and range change into the bench LED) run side by side, each in a folder of its own.
# With the argument "units" only the static deck runs, and the bench prints the model's
# INL and DNL from the measured units and its timing check instead of full scale.

source [file join [file dirname [file normalize [info script]]] linearity.tcl]

namespace eval modelbench {
    variable v_ref 2.0        ;# V, IOUT level of the static sweeps
    variable units 63
    variable tau_units 1e-9   ;# s, stands in for tau where the step deck does not run
}

# UNIT CURRENTS
# Unit k is steered from code k + 1, so its current is the step from code k to k + 1.
# A step of zero or below is kept: a dead unit is what the transistors show under a
# fault, and the model reproduces it.
proc modelbench::unit_currents {currents} {
    variable units
    if {[llength $currents] != $units + 1} {
        error "a sweep of [llength $currents] codes, not [expr {$units + 1}]"
    }
    set result {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend result [expr {[lindex $currents [expr {$unit + 1}]] - [lindex $currents $unit]}]
    }
    return $result
}

# PARAMETER FILE
# Values in the order the model's documentation lists them.
proc modelbench::parameters {low high gout_low gout_high tau} {
    variable v_ref
    foreach {name value} [list gout_low $gout_low gout_high $gout_high tau $tau] {
        if {![linearity::is_number $value]} {
            error "$name is not a number: $value"
        }
    }
    if {$tau <= 0} {
        error "tau is $tau, not above zero"
    }
    set result [list v_ref $v_ref fs_low [lindex $low end] fs_high [lindex $high end] \
        gout_low $gout_low gout_high $gout_high tau $tau]
    foreach name {low high} {
        set unit 0
        foreach current [unit_currents [set $name]] {
            lappend result unit_${name}_$unit $current
            incr unit
        }
    }
    return $result
}

proc modelbench::write_parameters {path parameters} {
    set stream [open $path w]
    puts $stream "# Model parameters, written by scripts/model_bench.tcl"
    foreach {name value} $parameters {
        puts $stream [format "%s %.10e" $name $value]
    }
    close $stream
}

# PRINTED FIGURES
# Reads "name = number" lines; every name asked for must be there once, as a number.
proc modelbench::figures {text names} {
    set found [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && $name in $names} {
            if {[dict exists $found $name]} {
                error "$name is printed twice"
            }
            if {![linearity::is_number $value]} {
                error "$name is not a number: $value"
            }
            dict set found $name $value
        }
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$name is not printed"
        }
    }
    return $found
}

# AGREEMENT
# Model against transistors in percent of the transistors' figure; the worse of the
# ranges is the one judged.
proc modelbench::agreement {model transistor} {
    if {![linearity::is_number $model] || ![linearity::is_number $transistor]} {
        error "full scale $model or $transistor is not a number"
    }
    if {$transistor <= 0} {
        error "transistor full scale $transistor is not above zero"
    }
    return [expr {100.0 * ($model - $transistor) / $transistor}]
}

proc modelbench::worst_agreement {values} {
    return [expr {abs([lindex [linearity::worst $values] 0])}]
}

# RUNS
proc modelbench::write_deck {deck folder} {
    global env
    set stream [open $deck r]
    set lines [split [read $stream] \n]
    close $stream
    file mkdir $folder
    set out [open [file join $folder run.sp] w]
    puts $out [lindex $lines 0]
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out [string map [list {$ROOT} [pwd]] [join [lrange $lines 1 end] \n]]
    close $out
}

proc modelbench::start {folder} {
    return [open "|sh -c {cd '$folder' && exec ngspice -b run.sp > run.log 2>&1}" r]
}

# Lines that void a run: an ngspice error, a stopped transient or a failed measure.
proc modelbench::check_log {folder} {
    set stream [open [file join $folder run.log] r]
    set text [read $stream]
    close $stream
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|simulation\(s\) aborted|interrupted due to error|failed!} $line]} {
            error "[file tail $folder]: $line"
        }
    }
}

proc modelbench::main {mode} {
    global env
    variable tau_units
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP} {
        if {![info exists env($name)]} {
            error "$name is not set"
        }
    }
    switch -- $mode {
        whole {set decks {model_static model_step}}
        units {set decks {model_static}}
        default {error "unknown mode $mode: whole or units"}
    }
    set dir $env(SIGNOFF_DIR)

    # TRANSISTORS
    set runs {}
    foreach deck $decks {
        set folder [file join $dir $deck]
        write_deck [file join bench $deck.sp] $folder
        lappend runs $folder [start $folder]
    }
    set failed {}
    foreach {folder channel} $runs {
        if {[catch {close $channel} message]} {
            lappend failed "[file tail $folder]: ngspice failed ($message); see $folder/run.log"
        } elseif {[catch {check_log $folder} message]} {
            lappend failed $message
        }
    }
    if {[llength $failed] > 0} {
        error [join $failed \n]
    }

    # The model's sweep waits 40 tau at each code, so its currents do not depend on tau.
    if {$mode eq "whole"} {
        set tau [linearity::read_value [file join $dir model_step tau.txt]]
    } else {
        set tau $tau_units
    }
    set static [file join $dir model_static]
    set low [linearity::read_sweep [file join $static sweep_low.txt]]
    set high [linearity::read_sweep [file join $static sweep_high.txt]]
    set parameters [parameters $low $high \
        [linearity::read_value [file join $static gout_low.txt]] \
        [linearity::read_value [file join $static gout_high.txt]] $tau]
    set path [file join $dir model.params]
    write_parameters $path $parameters

    # MODEL
    set model [file join $dir model]
    file mkdir $model
    set text [exec vvp -n build/model/kohl_sink_model_tb.vvp +params=$path +out=$model +temp=$env(SIGNOFF_TEMP) 2>@1]
    set printed [figures $text {fs_low_led_ma fs_high_led_ma v_low_led v_high_led model_timing_errors}]

    set lines {}
    if {$mode eq "units"} {
        lappend lines "timing_errors = [dict get $printed model_timing_errors]"
        foreach name {low high} {
            foreach {key value} [linearity::figures $name [file join $model sweep_$name.txt]] {
                lappend lines [format "%s = %.6g" $key $value]
            }
        }
        puts [join $lines \n]
        return
    }

    # COMPARISON
    set values {}
    foreach name {low high} {
        set transistor [expr {1e3 * [linearity::read_value [file join $dir model_step fs_${name}_led.txt]]}]
        set percent [agreement [dict get $printed fs_${name}_led_ma] $transistor]
        lappend values $percent
        lappend lines [format "fs_%s_led_ma = %.6g" $name [dict get $printed fs_${name}_led_ma]]
        lappend lines [format "fs_%s_led_transistor_ma = %.6g" $name $transistor]
        lappend lines [format "fs_%s_agreement_pct = %.4g" $name $percent]
    }
    lappend lines [format "fs_agreement_pct = %.4g" [worst_agreement $values]]
    lappend lines [format "tau_ns = %.4g" [expr {1e9 * $tau}]]
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] > 1} {
        puts stderr "model_bench: usage: model_bench.tcl ?whole|units?"
        exit 1
    }
    if {[catch {modelbench::main [expr {[llength $argv] ? [lindex $argv 0] : "whole"}]} message]} {
        puts stderr "model_bench: $message"
        exit 1
    }
}
