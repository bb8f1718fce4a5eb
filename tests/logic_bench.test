package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scratch [makeDirectory logic_scratch]
cd $root

proc printed {output name} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value]} {
        error "no $name in: $output"
    }
    return $value
}

# WHOLE BENCH
# The script as the logic bench runs it, on the product and on broken inputs.
# The reset test runs RST_N from X with CLK low only, 16384 cases.
proc run_script {name args} {
    global scratch
    set ::env(LOGIC_RESET_ARGS) "+reset_levels=1 +clock_levels=1"
    set status [catch {exec bash scripts/logic_bench.sh [file join $scratch $name] {*}$args 2>@1} output]
    return [list $status $output]
}

test script-1 {the product passes both tests with the whole sequence} -body {
    lassign [run_script product] status output
    list $status [printed $output failures] [printed $output unknown_outputs] \
        [printed $output seed] [expr {[printed $output loads] >= 2000}] [printed $output cases]
} -result {0 0 0 1 1 16384}

test script-2 {a missing RTL file stops the script} -body {
    lassign [run_script missing [file join $scratch logic_nothing_here.sv]] status output
    set status
} -result 1

test script-3 {RTL that does not compile stops the script} -body {
    set broken [file join $scratch logic_broken.sv]
    set file [open $broken w]
    puts $file "module code_logic (input logic clk;"
    close $file
    lassign [run_script broken $broken] status output
    set status
} -result 1

# BROKEN LOGIC
# Each case is a copy of code_logic with one slip typed into it; its bench is compiled
# and run on its own.
set slips {
    decoder_off_by_one    {{(code_q > bit_index)} {(code_q >= bit_index)}}
    capture_on_falling    {{posedge clk} {negedge clk}}
    range_not_reset       {{range_q <= 1'b0;} {range_q <= range_q;}}
    therm_floats_in_reset {{therm[bit_index] = (code_q > bit_index);}
                           {therm[bit_index] = rst_n ? (code_q > bit_index) : 1'bz;}}
}

proc broken_copy {case} {
    global root scratch slips
    set stream [open [file join $root rtl code_logic.sv] r]
    set text [read $stream]
    close $stream
    lassign [dict get $slips $case] from to
    set first [string first $from $text]
    if {$first < 0 || $first != [string last $from $text]} {
        error "the slip $case does not match exactly one place in code_logic"
    }
    set path [file join $scratch logic_$case.sv]
    set stream [open $path w]
    puts -nonewline $stream [string map [list $from $to] $text]
    close $stream
    return $path
}

proc run_case {bench case args} {
    global scratch
    set vvp [file join $scratch $bench-$case.vvp]
    set rtl [broken_copy $case]
    if {$bench eq "logic_tb"} {
        set params [file join $scratch product logic.params]
        exec iverilog -g2012 -o $vvp model/kohl_sink_model.sv $rtl bench/logic/logic_tb.sv 2>@1
        return [exec vvp -n $vvp +params=$params 2>@1]
    }
    exec iverilog -g2012 -o $vvp $rtl bench/logic/reset_tb.sv 2>/dev/null
    return [exec vvp -n $vvp +reset_levels=1 +clock_levels=1 {*}$args 2>@1]
}

test broken-1 {a decoder one unit early fails the logic bench} -body {
    set output [run_case logic_tb decoder_off_by_one]
    list [expr {[printed $output failures] > 1000}] [string match "*expected code 1 of the low range*" $output]
} -result {1 1}

test broken-2 {a register on CLK falling fails the logic bench} -body {
    set output [run_case logic_tb capture_on_falling]
    expr {[printed $output failures] > 1000}
} -result 1

test broken-3 {a range bit left out of reset is unknown in every case} -body {
    set output [run_case reset_tb range_not_reset]
    list [printed $output cases] [printed $output unknown_outputs]
} -result {16384 16384}

test broken-4 {a thermometer that floats in reset counts as unknown} -body {
    set output [run_case reset_tb therm_floats_in_reset]
    list [printed $output cases] [printed $output unknown_outputs]
} -result {16384 16384}

test broken-5 {the product has no unknown output from the same cases} -body {
    set vvp [file join $scratch reset_tb-product.vvp]
    exec iverilog -g2012 -o $vvp rtl/code_logic.sv bench/logic/reset_tb.sv 2>/dev/null
    set output [exec vvp -n $vvp +reset_levels=1 +clock_levels=1 2>@1]
    list [printed $output cases] [printed $output unknown_outputs]
} -result {16384 0}

cleanupTests
