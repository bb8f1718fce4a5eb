package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts linearity.tcl]
set scratch [makeDirectory model_scratch]

# BUILD
# Both benches are compiled here from the present sources, so a stale build cannot pass.
set bench [file join $scratch kohl_sink_model_tb.vvp]
set settle_bench [file join $scratch model_settle_tb.vvp]
set model_sources [list [file join $root model kohl_sink_model.sv] [file join $root rtl code_logic.sv]]

test build-1 {the model and both benches compile} -body {
    exec iverilog -g2012 -o $bench {*}$model_sources [file join $root model kohl_sink_model_tb.sv] 2>@1
    exec iverilog -g2012 -o $settle_bench {*}$model_sources [file join $cases model_settle_tb.sv] 2>@1
    list [file exists $bench] [file exists $settle_bench]
} -result {1 1}

# RUNS
# Returns the exit status, the output with stderr and the run folder.
proc run_bench {arguments name} {
    global bench scratch
    set out [file join $scratch $name]
    file mkdir $out
    set status [catch {exec vvp -n $bench +out=$out {*}$arguments 2>@1} output]
    return [list $status $output $out]
}

proc run_params {params temperature} {
    global cases
    set name [file rootname [file tail $params]]_$temperature
    return [run_bench [list +params=[file join $cases $params] +temp=$temperature] $name]
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

proc within {value target tolerance} {
    return [expr {abs($value - $target) <= $tolerance}]
}

# KNOWN SWEEPS
# Equal units except unit_low_10 at 1.5 units and unit_high_50 at 0.5 units. Unit k is
# steered from code k + 1, so the wide low step is code 11 and the narrow high step code 51.
proc known_units {range} {
    set units {}
    for {set unit 0} {$unit < 63} {incr unit} {
        if {$range eq "low"} {
            lappend units [expr {$unit == 10 ? 37.5e-6 : 25e-6}]
        } else {
            lappend units [expr {$unit == 50 ? 50e-6 : 100e-6}]
        }
    }
    return $units
}

proc known_sweep {range full_scale} {
    set units [known_units $range]
    set total [tcl::mathop::+ {*}$units]
    set sum 0.0
    set currents [list 0.0]
    foreach unit $units {
        set sum [expr {$sum + $unit}]
        lappend currents [expr {$full_scale * $sum / $total}]
    }
    return $currents
}

# Codes whose current is off by more than 1e-6 of its expected value. Code 0 after a
# full-scale code keeps exp(-40) of that step, hence the 1 fA floor.
proc sweep_misses {path expected} {
    set misses {}
    set code 0
    foreach current [linearity::read_sweep $path] target $expected {
        if {abs($current - $target) > 1e-6 * abs($target) + 1e-15} {
            lappend misses $code
        }
        incr code
    }
    return $misses
}

set known [run_params model_known.params 27]
set known_out [lindex $known 2]

test known-1 {the known case runs to the end with exit 0 and no timing error} -body {
    list [lindex $known 0] [printed [lindex $known 1] model_timing_errors]
} -result {0 0}

test sweep-low-1 {every low code to 1e-6 of the known current} -body {
    sweep_misses [file join $known_out sweep_low.txt] [known_sweep low 1.6e-3]
} -result {}

test sweep-high-1 {every high code to 1e-6 of the known current} -body {
    sweep_misses [file join $known_out sweep_high.txt] [known_sweep high 6.4e-3]
} -result {}

test sweep-low-2 {the wide unit gives DNL +0.488 at code 11, not code 10 or 53} -body {
    set figures [linearity::figures low [file join $known_out sweep_low.txt]]
    list [dict get $figures dnl_low_code] [format %.6f [dict get $figures dnl_low_signed_lsb]] \
        [format %.3f [dict get $figures fs_low_ua]]
} -result [list 11 [format %.6f [expr {1.5 * 63 / 63.5 - 1}]] 1600.000]

test sweep-high-2 {the narrow unit gives DNL -0.496 at code 51} -body {
    set figures [linearity::figures high [file join $known_out sweep_high.txt]]
    list [dict get $figures dnl_high_code] [format %.6f [dict get $figures dnl_high_signed_lsb]] \
        [format %.3f [dict get $figures fs_high_ua]]
} -result [list 51 [format %.6f [expr {0.5 * 63 / 62.5 - 1}]] 6400.000]

# DEAD UNIT
test dead-unit-1 {a unit of zero is taken as measured: DNL -1 at code 21 of the high range} -body {
    set run [run_params model_zero_unit.params 27]
    set figures [linearity::figures high [file join [lindex $run 2] sweep_high.txt]]
    list [lindex $run 0] [dict get $figures dnl_high_code] [format %.6f [dict get $figures dnl_high_signed_lsb]]
} -result {0 21 -1.000000}

# RANGES IN BOTH ORDERS
set swapped [run_params model_swapped.params 27]
set swapped_out [lindex $swapped 2]

test range-1 {a low range above the high range is read as given} -body {
    list [lindex $swapped 0] \
        [sweep_misses [file join $swapped_out sweep_low.txt] [known_sweep high 6.4e-3]] \
        [sweep_misses [file join $swapped_out sweep_high.txt] [known_sweep low 1.6e-3]]
} -result {0 {} {}}

test range-2 {full scale into the LED follows each range in both orders} -body {
    set output [lindex $known 1]
    set other [lindex $swapped 1]
    list [format %.4f [printed $output fs_low_led_ma]] [format %.4f [printed $output fs_high_led_ma]] \
        [expr {[printed $other fs_low_led_ma] == [printed $output fs_high_led_ma]}] \
        [expr {[printed $other fs_high_led_ma] == [printed $output fs_low_led_ma]}]
} -result {1.6032 6.4080 1 1}

# LED FULL SCALE
# With no output conductance the LED carries exactly fs, and at 27 C its cathode sits at
# 4.0 V - 10 ohm x fs - 2 Vt ln(1 + fs / 1.68e-17 A), with ngspice's k and q in Vt.
proc led_volts_27 {amps} {
    set thermal [expr {1.38064852e-23 * 300.15 / 1.6021766208e-19}]
    return [expr {4.0 - 10.0 * $amps - 2.0 * $thermal * log(1.0 + $amps / 1.68e-17)}]
}

test led-1 {no output conductance: fs into the LED and the hand-computed cathode at 27 C} -body {
    set run [run_params model_flat.params 27]
    set output [lindex $run 1]
    list [lindex $run 0] [printed $output fs_low_led_ma] [printed $output fs_high_led_ma] \
        [within [printed $output v_low_led] [led_volts_27 1.6e-3] 1e-6] \
        [within [printed $output v_high_led] [led_volts_27 6.4e-3] 1e-6]
} -result {0 1.600000000 6.400000000 1 1}

# Cathode voltages of ngspice's .op on the bench LED alone with 1.6 and 6.4 mA sunk, the
# diode scaled by ngspice to the temperature.
test led-2 {cathode at -20 C within 10 uV of ngspice} -body {
    set output [lindex [run_params model_flat.params -20] 1]
    list [within [printed $output v_low_led] 2.394720112 1e-5] [within [printed $output v_high_led] 2.286236722 1e-5]
} -result {1 1}

test led-3 {cathode at 85 C within 10 uV of ngspice} -body {
    set output [lindex [run_params model_flat.params 85] 1]
    list [within [printed $output v_low_led] 2.228052892 1e-5] [within [printed $output v_high_led] 2.094482573 1e-5]
} -result {1 1}

# The known case has 10 and 40 uS: the printed current and cathode must lie on both the
# model's line i = fs + gout (v - 2.0 V) and the LED's curve, a little above fs.
test led-4 {the LED operating point lies on the model line and the LED curve} -body {
    set output [lindex $known 1]
    set result {}
    foreach range {low high} full_scale {1.6e-3 6.4e-3} conductance {1e-5 4e-5} {
        set amps [expr {[printed $output fs_${range}_led_ma] * 1e-3}]
        set volts [printed $output v_${range}_led]
        lappend result [within $amps [expr {$full_scale + $conductance * ($volts - 2.0)}] 1e-11] \
            [within $volts [led_volts_27 $amps] 1e-8] [expr {$amps > $full_scale * 1.001}]
    }
    return $result
} -result {1 1 1 1 1 1}

# SETTLING
# Code 63 of the low range is applied at 20 ns and code 0 at 40 ns, with tau 10 ns.
test settle-1 {first-order settling from the present value, exact at each refresh} -body {
    set status [catch {exec vvp -n $settle_bench +params=[file join $cases model_known.params] 2>@1} output]
    set full_scale 1.6e-3
    set rising [expr {$full_scale * (1 - exp(-2))}]
    list $status \
        [within [printed $output at_30ns] [expr {$full_scale * (1 - exp(-1))}] 1e-12] \
        [within [printed $output at_40ns] $rising 1e-12] \
        [within [printed $output at_50ns] [expr {$rising * exp(-1)}] 1e-12] \
        [within [printed $output at_1050ns] 0.0 1e-18]
} -result {0 1 1 1 1}

# BAD PARAMETER FILES
foreach {params message} {
    model_missing_unit.params {*has no unit_high_62*}
    model_repeated.params {*line 5 gives fs_low a second time*}
    model_unknown.params {*line 71 names unknown parameter unit_low_63*}
    model_garbled.params {*line 38 is not a name and a number: unit_low_30 25e-6A*}
    model_extra_field.params {*line 7 is not a name and a number: tau 10e-9 s*}
    model_no_value.params {*line 6 is not a name and a number: gout_high*}
    model_zero_sum.params {*gives unit sums of 0.0015875 (low) and 0 (high), not both above zero*}
    model_negative_tau.params {*gives tau = -1e-08, not above zero*}
    model_overflow.params {*line 4 holds no finite value*}
} {
    test bad-[file rootname $params] "$params stops the run with exit 1 and its message" -body {
        set run [run_params $params 27]
        list [lindex $run 0] [string match "*FATAL*kohl_sink_model: $message" [lindex $run 1]] \
            [file exists [file join [lindex $run 2] sweep_low.txt]]
    } -result {1 1 0}
}

test bad-missing-file {a missing parameter file stops the run} -body {
    set run [run_bench [list +params=[file join $scratch no_such.params] +temp=27] missing_file]
    list [lindex $run 0] [string match "*cannot open parameter file*no_such.params*" [lindex $run 1]]
} -result {1 1}

test bad-no-params {a run without +params stops} -body {
    set run [run_bench [list +temp=27] no_params]
    list [lindex $run 0] [string match "*no parameter file*" [lindex $run 1]]
} -result {1 1}

test bad-temperature {a temperature that is not a number stops the run} -body {
    set run [run_bench [list +params=[file join $cases model_known.params] +temp=hot] bad_temperature]
    list [lindex $run 0] [string match "*no +temp=CELSIUS as a number*" [lindex $run 1]]
} -result {1 1}

test bad-out {a run folder that does not exist stops the run} -body {
    set status [catch {exec vvp -n $bench +params=[file join $cases model_known.params] +temp=27 \
        +out=[file join $scratch no_such_folder] 2>@1} output]
    list $status [string match "*cannot write*sweep_low.txt*" $output]
} -result {1 1}

cleanupTests
