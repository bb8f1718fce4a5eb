package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases]
source [file join $root scripts inl_yield.tcl]
set scratch [makeDirectory inl_yield_scratch]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# KOLMOGOROV DISTRIBUTION
test kolmogorov-1 {the 99 % and 95 % points} -body {
    list [format %.3f [inl_yield::kolmogorov 1.628]] [format %.3f [inl_yield::kolmogorov 1.358]]
} -result {0.990 0.950}

test kolmogorov-2 {below x = 1 the theta form gives K(0.5) and meets the series at 1} -body {
    list [format %.5f [inl_yield::kolmogorov 0.5]] [format %.6f [inl_yield::kolmogorov 0.9999999]] \
        [format %.6f [inl_yield::kolmogorov 1.0]]
} -result {0.03605 0.730000 0.730000}

test kolmogorov-3 {the tail far out is kept below the rounding of 1} -body {
    list [near [inl_yield::kolmogorov_tail 4.0] [expr {2 * exp(-32.0)}] 1e-20] \
        [inl_yield::kolmogorov 0] [inl_yield::kolmogorov -1]
} -result {1 0.0 0.0}

test kolmogorov-4 {the inverse returns the 99 % point} -body {
    format %.3f [inl_yield::kolmogorov_inverse 0.99]
} -result 1.628

test kolmogorov-garbled-1 {an argument that is not a number fails} -body {
    inl_yield::kolmogorov nan
} -returnCodes error -match glob -result {*not a number}

# BRIDGE PREDICTION
# At 0.5 LSB and sigma_u = 0.5 / (1.628 sqrt(63)) the bridge gives 0.99; twice the
# sigma gives K(0.814), and the correction for 64 codes raises the yield.
test bridge-1 {the 99 % point and twice its sigma} -body {
    set sigma_u [expr {0.5 / (1.628 * sqrt(63))}]
    list [format %.3f [inl_yield::bridge_yield 0.5 $sigma_u]] \
        [format %.3f [inl_yield::bridge_yield 0.5 [expr {2 * $sigma_u}]]] \
        [format %.4f [inl_yield::bridge_yield 0.5 $sigma_u 1]]
} -result [list 0.990 [format %.3f [inl_yield::kolmogorov 0.814]] \
    [format %.4f [inl_yield::kolmogorov [expr {1.628 + 0.5826 / sqrt(63)}]]]]

test bridge-2 {quantiles invert the yield, with and without the correction} -body {
    set sigma_u 0.015
    set plain [inl_yield::bridge_quantile 0.99 $sigma_u]
    set sampled [inl_yield::bridge_quantile 0.99 $sigma_u 1]
    list [format %.4f $plain] [format %.4f [inl_yield::bridge_yield $sampled $sigma_u 1]] \
        [expr {$sampled < $plain}]
} -result [list [format %.4f [expr {1.628 * 0.015 * sqrt(63)}]] 0.9900 1]

test bridge-garbled-1 {a unit sigma of a whole unit fails} -body {
    inl_yield::bridge_yield 0.5 1.0
} -returnCodes error -match glob -result {*not a plausible fraction}

# UNIT SIGMA
# Steps of 25.4 uA times the nominal shape times 1 + d, with d = +a, -a, 0 in turn, so
# every sample's mean is the nominal and 42 of its 63 steps are off by a. The second
# sample is three times larger, with the signs swapped. Over 126 steps, less one degree
# of freedom a sample: a sqrt(84 / 124).
proc shaped_nominal {} {
    set units {}
    for {set unit 0} {$unit < 63} {incr unit} {
        lappend units [expr {1.0 + 0.2 * ($unit % 2)}]
    }
    return $units
}

proc known_sweep {nominal scale sign a} {
    set current 1e-9
    set currents [list $current]
    set unit 0
    foreach value $nominal {
        set deviation [lindex [list $a [expr {-$a}] 0.0] [expr {$unit % 3}]]
        set current [expr {$current + $scale * 25.4e-6 * $value * (1.0 + $sign * $deviation)}]
        lappend currents $current
        incr unit
    }
    return $currents
}

test sigma-1 {a hand-made set with the systematic shape taken out} -body {
    set nominal [shaped_nominal]
    lassign [inl_yield::unit_sigma [list [known_sweep $nominal 1 1 0.02] [known_sweep $nominal 3 -1 0.02]] \
        $nominal] sigma_u steps freedom
    list [format %.6f $sigma_u] $steps $freedom
} -result [list [format %.6f [expr {0.02 * sqrt(84.0 / 124)}]] 126 124]

test sigma-2 {a shape left in the steps counts as spread} -body {
    set nominal [shaped_nominal]
    set sets [list [known_sweep $nominal 1 1 0.0] [known_sweep $nominal 1 1 0.0]]
    list [format %.6f [lindex [inl_yield::unit_sigma $sets $nominal] 0]] \
        [expr {[lindex [inl_yield::unit_sigma $sets [lrepeat 63 1.0]] 0] > 0.09}]
} -result {0.000000 1}

test sigma-few-1 {one sample is too few} -body {
    inl_yield::unit_sigma [list [known_sweep [lrepeat 63 1.0] 1 1 0.02]] [lrepeat 63 1.0]
} -returnCodes error -match glob -result {*too few*}

test sigma-short-1 {a sweep short of 64 codes fails} -body {
    inl_yield::unit_sigma [list [known_sweep [lrepeat 63 1.0] 1 1 0.02] [lrange [known_sweep [lrepeat 63 1.0] 1 1 0.02] 0 end-1]] \
        [lrepeat 63 1.0]
} -returnCodes error -match glob -result {a sweep of 63 codes*}

# YIELD COUNT
test count-1 {values on both sides of the limit, in both orders} -body {
    list [inl_yield::count_within {0.24 0.26} 0.25] [inl_yield::count_within {0.26 0.24} 0.25] \
        [inl_yield::count_within {0.26 0.24 0.49} 0.5] [inl_yield::count_within {0.51 0.3} 0.5]
} -result {1 1 3 1}

test count-2 {a value at the limit is within, one just above is not} -body {
    list [inl_yield::count_within {0.25} 0.25] [inl_yield::count_within {0.2501} 0.25]
} -result {1 0}

test count-garbled-1 {a value that is not a magnitude fails} -body {
    inl_yield::count_within {0.1 nan} 0.25
} -returnCodes error -match glob -result {worst INL nan is not a magnitude}

test count-garbled-2 {a negative value fails} -body {
    inl_yield::count_within {-0.1} 0.25
} -returnCodes error -match glob -result {*not a magnitude}

# CLOPPER-PEARSON INTERVAL
test interval-1 {five of ten} -body {
    lmap value [inl_yield::interval 5 10] {format %.4f $value}
} -result {0.1283 0.8717}

test interval-2 {all and none of 1000} -body {
    list {*}[lmap value [inl_yield::interval 1000 1000] {format %.5f $value}] \
        {*}[lmap value [inl_yield::interval 0 1000] {format %.5f $value}]
} -result [list [format %.5f [expr {0.005 ** (1.0 / 1000)}]] 1.00000 0.00000 \
    [format %.5f [expr {1 - 0.005 ** (1.0 / 1000)}]]]

test interval-3 {998 of 1000} -body {
    lmap value [inl_yield::interval 998 1000] {format %.5f $value}
} -result {0.99076 0.99990}

test interval-garbled-1 {more passes than trials fail} -body {
    inl_yield::interval 11 10
} -returnCodes error -match glob -result {*not a binomial count}

test format-1 {yields near 1 are printed by their shortfall} -body {
    list [inl_yield::format_yield 0] [inl_yield::format_yield 2.3e-5] [inl_yield::format_yield 0.0526]
} -result {1 {1 - 2.3e-05} 0.9474}

# QUANTILES
test quantile-1 {the median between the two middle values, in both orders} -body {
    list [inl_yield::quantile {1 2 3 4} 0.5] [inl_yield::quantile {4 3 2 1} 0.5] \
        [format %.4f [inl_yield::quantile {4 1 3 2} 0.99]] [inl_yield::quantile {5} 0.99]
} -result {2.5 2.5 3.9700 5}

test quantile-empty-1 {no values fail} -body {
    inl_yield::quantile {} 0.5
} -returnCodes error -match glob -result {no values*}

# PARAMETER FILES
test params-1 {the nominal file gives its units in order} -body {
    set units [inl_yield::nominal_units [inl_yield::read_params [file join $cases inl_yield_nominal.params]]]
    list [llength $units] [lindex $units 0] [lindex $units 10] [lindex $units 62]
} -result {63 25e-6 25.5e-6 25e-6}

foreach {params message} {
    inl_yield_missing_unit.params {*has no unit_low_62}
    inl_yield_garbled.params {*line 40 is not a name and a number: unit_low_30 25e-6A}
    inl_yield_repeated.params {*line 51 gives unit_low_40 a second time}
    inl_yield_zero_unit.params {*gives unit_low_7 = 0, not above zero}
    no_such.params {*is missing or unreadable}
} {
    test params-bad-[file rootname $params] "$params fails" -body {
        inl_yield::read_params [file join $cases $params]
    } -returnCodes error -match glob -result $message
}

# SAMPLE FOLDERS
proc write_samples {folder sweeps decks} {
    file delete -force $folder
    set index 1
    foreach currents $sweeps deck $decks {
        set path [file join $folder tt_sample_$index]
        file mkdir $path
        set stream [open [file join $path sweep_low.txt] w]
        set code 63
        foreach current [lreverse $currents] {
            puts $stream [format " %.10e  %.10e " $code $current]
            incr code -1
        }
        close $stream
        if {$deck ne ""} {
            file copy [file join $::cases $deck] [file join $path run.sp]
        }
        incr index
    }
    return $folder
}

test samples-1 {samples in number order with their temperature} -body {
    set nominal [lrepeat 63 1.0]
    set sweeps {}
    foreach scale {1 2 3 4 5 6 7 8 9 10} {
        lappend sweeps [known_sweep $nominal $scale 1 [expr {0.001 * $scale}]]
    }
    set folder [write_samples [file join $scratch samples] $sweeps [lrepeat 10 inl_yield_run.sp]]
    lassign [inl_yield::read_samples $folder] names sets temperature
    list [lrange $names 0 2] [lindex $names end] [format %.4e [lindex $sets 9 end]] $temperature
} -result [list {tt_sample_1 tt_sample_2 tt_sample_3} tt_sample_10 \
    [format %.4e [lindex [known_sweep [lrepeat 63 1.0] 10 1 0.01] end]] 27]

test samples-empty-1 {a folder without samples fails} -body {
    file mkdir [file join $scratch empty]
    inl_yield::read_samples [file join $scratch empty]
} -returnCodes error -match glob -result {no sample folder*}

test samples-garbled-1 {a garbled sweep fails} -setup {
    set folder [write_samples [file join $scratch garbled] [list [known_sweep [lrepeat 63 1.0] 1 1 0.0]] \
        [list inl_yield_run.sp]]
    file copy -force [file join $cases inl_yield_sweep_garbled.txt] [file join $folder tt_sample_1 sweep_low.txt]
} -body {
    inl_yield::read_samples $folder
} -returnCodes error -match glob -result {*line 41 is not two numbers*}

test samples-deck-1 {a sample without its deck fails} -body {
    inl_yield::read_samples [write_samples [file join $scratch no_deck] \
        [list [known_sweep [lrepeat 63 1.0] 1 1 0.0]] [list ""]]
} -returnCodes error -match glob -result {deck *run.sp is missing}

test samples-deck-2 {a deck without .temp fails} -body {
    inl_yield::read_samples [write_samples [file join $scratch no_temp] \
        [list [known_sweep [lrepeat 63 1.0] 1 1 0.0]] [list inl_yield_run_no_temp.sp]]
} -returnCodes error -match glob -result {*does not set one .temp}

test samples-deck-3 {samples at two temperatures fail, in both orders} -body {
    set sweep [known_sweep [lrepeat 63 1.0] 1 1 0.0]
    set result {}
    foreach decks {{inl_yield_run.sp inl_yield_run_cold.sp} {inl_yield_run_cold.sp inl_yield_run.sp}} {
        lappend result [catch {inl_yield::read_samples [write_samples [file join $scratch two_temps] \
            [list $sweep $sweep] $decks]} message] [string match {*runs at * C, other samples at * C} $message]
    }
    return $result
} -result {1 1 1 1}

# DRAWS
test draw-1 {the drawn units spread by sigma_u about the nominal} -body {
    expr {srand(7)}
    set square 0.0
    set sum 0.0
    set count 0
    for {set set 0} {$set < 100} {incr set} {
        foreach value [inl_yield::draw_units [lrepeat 63 2.0] 0.02] {
            set deviation [expr {$value / 2.0 - 1.0}]
            set sum [expr {$sum + $deviation}]
            set square [expr {$square + $deviation ** 2}]
            incr count
        }
    }
    list [near [expr {sqrt($square / $count)}] 0.02 0.001] [near [expr {$sum / $count}] 0.0 0.001]
} -result {1 1}

test draw-2 {one seed gives the same files, another seed others} -body {
    set params [inl_yield::read_params [file join $cases inl_yield_nominal.params]]
    set first [inl_yield::write_draws [file join $scratch draws_a] $params 0.015 3 2]
    set again [inl_yield::write_draws [file join $scratch draws_b] $params 0.015 3 2]
    set other [inl_yield::write_draws [file join $scratch draws_c] $params 0.015 4 2]
    set read [lmap folder [concat $first $again $other] {
        inl_yield::nominal_units [inl_yield::read_params [file join $folder model.params]]
    }]
    list [expr {[lindex $read 0] eq [lindex $read 2]}] [expr {[lindex $read 1] eq [lindex $read 3]}] \
        [expr {[lindex $read 0] ne [lindex $read 4]}] [expr {[lindex $read 0] ne [lindex $read 1]}] \
        [dict get [inl_yield::read_params [file join [lindex $first 0] model.params]] unit_high_50]
} -result {1 1 1 1 50e-6}

# MODEL RUNS
# The bench is compiled here from the present sources. Each draw's worst INL must be
# the endpoint INL of its own units, summed by hand.
set bench [file join $scratch kohl_sink_model_tb.vvp]
exec iverilog -g2012 -o $bench [file join $root model kohl_sink_model.sv] [file join $root rtl code_logic.sv] \
    [file join $root model kohl_sink_model_tb.sv] 2>@1

proc worst_by_hand {path} {
    set current 0.0
    set currents [list $current]
    foreach unit [inl_yield::nominal_units [inl_yield::read_params $path]] {
        set current [expr {$current + $unit}]
        lappend currents $current
    }
    return [inl_yield::worst_of $currents]
}

set nominal [inl_yield::nominal_units [inl_yield::read_params [file join $cases inl_yield_nominal.params]]]
set run_samples [write_samples [file join $scratch run_samples] \
    [list [known_sweep $nominal 1 1 0.02] [known_sweep $nominal 3 -1 0.02]] [lrepeat 2 inl_yield_run_cold.sp]]

test run-1 {each draw's worst INL is that of its own units} -body {
    set result [inl_yield::measure tt 5 $run_samples [file join $cases inl_yield_nominal.params] \
        $bench [file join $scratch work] 4]
    set misses {}
    set draw 0
    foreach value [dict get $result model] {
        set path [file join $scratch work draws_tt [format draw_%04d $draw] model.params]
        if {![near $value [worst_by_hand $path] 1e-6]} {
            lappend misses $draw
        }
        incr draw
    }
    list $misses [llength [dict get $result model]] [dict get $result temperature] \
        [format %.6f [dict get $result sigma_u]] \
        [near [dict get $result nominal_worst] [worst_by_hand [file join $cases inl_yield_nominal.params]] 1e-6] \
        [dict get $result transistor_within_0.25]
} -result [list {} 4 -20 [format %.6f [expr {0.02 * sqrt(84.0 / 124)}]] 1 2]

test run-2 {one job and two give the same figures} -body {
    set folders [lmap draw {0 1 2 3} {file join $scratch work draws_tt [format draw_%04d $draw]}]
    expr {[inl_yield::run_draws $bench $folders -20 1] eq [inl_yield::run_draws $bench $folders -20 2]}
} -result 1

test run-3 {the record names both figures and the plot is drawn} -body {
    set result [inl_yield::measure ff_cold 6 $run_samples [file join $cases inl_yield_nominal.params] \
        $bench [file join $scratch work] 4]
    set doc [file join $scratch record.md]
    set png [file join $scratch record.png]
    inl_yield::write_record $doc $png [file join $scratch work] [list $result]
    set stream [open $doc r]
    set text [read $stream]
    close $stream
    list [string match "<!-- Generated by scripts/inl_yield.tcl*" $text] \
        [regexp -line {^\| within 0.25 LSB \| 4 of 4 \(0.2659 to 1\) \| .* \| 2 of 2 \|$} $text] \
        [string match "*model draws use seed 6 at ff_cold,*" $text] [expr {[file size $png] > 0}]
} -result {1 1 1 1}

test run-fail-1 {a parameter file the model refuses stops the set} -body {
    inl_yield::measure tt 5 $run_samples [file join $cases inl_yield_model_rejects.params] \
        $bench [file join $scratch work_rejected] 3
} -returnCodes error -match glob -result {model runs failed:*fs_high*}

test run-fail-2 {a bench that is not there fails} -body {
    inl_yield::run_draws [file join $scratch no_bench.vvp] [list [file join $scratch work draws_tt draw_0000]] 27
} -returnCodes error -match glob -result {model bench * is missing}

# COMMAND LINE
test main-1 {a corner group short of its parameter file fails} -body {
    inl_yield::main [list $bench [file join $scratch work] a.md a.png tt 1 $run_samples]
} -returnCodes error -match glob -result {usage:*}

test main-2 {a draw count that is not a positive number fails} -body {
    inl_yield::main [list --draws 0 $bench [file join $scratch work] a.md a.png tt 1 $run_samples x.params]
} -returnCodes error -match glob -result {--draws 0 is not a positive count}

cleanupTests
