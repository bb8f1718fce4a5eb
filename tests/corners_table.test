package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts corners_table.tcl]

set scratch [makeDirectory corners_scratch]
set known [file join $root tests cases corners_run]

# A run folder NAME with one run.log for each {bench corner text}, and its log NAME.log.
proc write_run {name runs log} {
    set folder [file join $::scratch $name]
    file delete -force $folder
    foreach {bench corner text} $runs {
        file mkdir [file join $folder spec $bench $corner]
        set stream [open [file join $folder spec $bench $corner run.log] w]
        puts $stream $text
        close $stream
    }
    set stream [open $folder.log w]
    puts $stream $log
    close $stream
    return $folder
}

proc document {args} {
    set figures {}
    set rows {}
    set netlists {}
    set stops {}
    foreach folder $args {
        corners::read_run $folder figures rows netlists stops
    }
    return [corners::table $figures $rows $netlists $stops $args]
}

set tail "Not a sign-off. Schematic of range_bias; runs in x"

# KNOWN ANSWER
test corner-list {the five CI corners come first, then the seven crossings} -body {
    set names [corners::names]
    list [llength $names] [lrange $names 0 1] [lindex $names 5]
} -result {12 {tt ss_hot} ff_hot_low}

test columns {columns follow the corner order, whatever the folder order} -body {
    set text [document $known]
    list [regexp -line {^\| figure \| tt \| ff_hot_low \|$} $text] \
        [regexp -line {^\| range_ratio \| 3.998 \| 4.012 \|$} $text]
} -result {1 1}

test repeated {a figure printed twice reads least to greatest, a measure with at= is skipped} -body {
    set text [document $known]
    list [regexp -line {^\| fs_error_low_pct \| 0.12 \| -0.31 to -0.29 \|$} $text] \
        [string match "*sink_max*" $text]
} -result {1 0}

test missed-row {a missed row is listed with its detail, a met one is not} -body {
    set text [document $known]
    list [string match "*- fs_error_low, missed: -6.2 % * at tt_wcs*" $text] [string match "*- range_ratio*" $text]
} -result {1 0}

test netlist {the header names the blocks that ran from their schematics} -body {
    string match "*signoff ran\nout_stage, range_bias from their schematics*" [document $known]
} -result 1

test not-measured {a row that gave no value is listed} -body {
    set folder [write_run unmeasured {compliance tt {fs_change_pct = 0.06}} \
        "row unit_margin, not measured: 12 of 12 runs gave no value: at tt\n$tail"]
    string match "*- unit_margin, not measured: 12 of 12*" [document $folder]
} -result 1

test later-run {a later run's row and figures replace an earlier one's} -body {
    set first [write_run first {compliance tt {unit_margin_mv = -382}} \
        "row unit_margin, not measured: 1 of 1 runs gave no value: at tt\n$tail"]
    set second [write_run second {compliance tt {unit_margin_mv = 52}} \
        "row unit_margin, met on the schematic: 52 mV (at least 0) at tt\n$tail"]
    list [regexp -line {^\| unit_margin_mv \| 52 \|$} [document $first $second]] \
        [string match "*not measured*" [document $first $second]] \
        [string match "*not measured*" [document $second $first]]
} -result {1 0 1}

test stop {a run that ngspice stopped is listed with its bench, corner and time} -body {
    set folder [write_run stopped [list \
        step tt {up_peak_low_pct = 0.7} \
        startup ss_cold_high "led_unpowered_ua = 1e-7\ndoAnalyses: TRAN:  Timestep too small; time = 1.9e-06, timestep = 1.25e-20: trouble with node \"x\"" \
        dac_steps ff_hot_low "doAnalyses: TRAN:  Timestep too small; time = 7.6e-07, timestep = 1e-20: trouble\ntran simulation(s) aborted"] \
        "row led_unpowered, met on the schematic: 1e-7 uA at ss_cold_high\n$tail"]
    set text [document $folder]
    list [string match "*- dac_steps at ff_hot_low: timestep too small at 7.6e-07 s\n- startup at ss_cold_high: timestep too small at 1.9e-06 s*" $text] \
        [string match "*step at tt*" $text] [string match "*Every run above finished*" $text]
} -result {1 0 0}

test no-stop {runs that finished say so} -body {
    string match "*## Stops\n\nEvery run above finished.*" [document $known]
} -result 1

test later-stop {a later run that finished clears an earlier run's stop} -body {
    set first [write_run stop_first {step tt "up_peak_low_pct = 0.7\nTimestep too small; time = 1e-07, x"} "row up_peak_low, met on the schematic: 0.7 % at tt\n$tail"]
    set second [write_run stop_second {step tt {up_peak_low_pct = 0.7}} "row up_peak_low, met on the schematic: 0.7 % at tt\n$tail"]
    list [string match "*step at tt*" [document $first $second]] [string match "*step at tt*" [document $second $first]]
} -result {0 1}

# BAD INPUT
test missing-log {a folder without its log fails} -body {
    file mkdir [file join $scratch lonely spec supply tt]
    document [file join $scratch lonely]
} -returnCodes error -match glob -result {*lonely.log: no such log}

test no-runs {a folder without run logs fails} -body {
    set folder [file join $scratch empty]
    file mkdir $folder
    set stream [open $folder.log w]; puts $stream $tail; close $stream
    document $folder
} -returnCodes error -match glob -result {*no run logs*}

test no-figures {a run log without figures fails} -body {
    document [write_run bare {supply tt {Note: nothing printed}} $tail]
} -returnCodes error -match glob -result {*run.log: no figures}

test nan {a nan figure fails, naming file and line} -body {
    document [write_run nan {stability ss_hot "pm_low_deg = 82.1\npm_high_deg = nan"} $tail]
} -returnCodes error -match glob -result {*ss_hot/run.log:2: cannot read*}

test unreadable-row {a row line of another form fails, naming the line} -body {
    document [write_run odd {supply tt {iavdd_ua = 128.8}} "row supply_current was fine\n$tail"]
} -returnCodes error -match glob -result {*odd.log:1: cannot read the row line*}

test truncated-cells {a log that does not name every schematic block fails} -body {
    document [write_run short {supply tt {iavdd_ua = 128.8}} \
        "Not a sign-off. Schematic of a, b, c and 2 more; runs in x"]
} -returnCodes error -match glob -result {*does not name every block*}

test no-cells {logs that name no schematic block fail} -body {
    document [write_run silent {supply tt {iavdd_ua = 128.8}} "row supply_current, met on the schematic: 128 uA at tt"]
} -returnCodes error -match glob -result {*no log names the blocks*}

cleanupTests
