package require tcltest 2
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root scripts corners_table.tcl]

set scratch [makeDirectory corners_scratch]
set known [file join $root tests cases corners_log.txt]

proc write_log {name text} {
    set path [file join $::scratch $name]
    set stream [open $path w]
    puts $stream $text
    close $stream
    return $path
}

proc document {args} {
    set figures {}
    set rows {}
    set netlists {}
    foreach path $args {
        corners::read_log $path figures rows netlists
    }
    return [corners::table $figures $rows $netlists $args]
}

# KNOWN ANSWER
test corner-list {the five CI corners come first, then the seven crossings} -body {
    set names [corners::names]
    list [llength $names] [lrange $names 0 1] [lindex $names 5]
} -result {12 {tt ss_hot} ff_hot_low}

test columns {columns follow the corner order, whatever the log order} -body {
    set text [document $known]
    list [regexp -line {^\| figure \| tt \| ff_hot_low \|$} $text] \
        [regexp -line {^\| range_ratio \| 3.998 \| 4.012 \|$} $text] \
        [regexp -line {^\| fs_error_low_pct \| 0.12 \| -0.31 \|$} $text]
} -result {1 1 1}

test missed-row {a missed row is listed with its corner, a met one is not} -body {
    set text [document $known]
    list [string match "*- fs_error_low, missed: -6.2 % * at tt_wcs*" $text] [string match "*- range_ratio*" $text]
} -result {1 0}

test not-measured {a row that gave no value is listed} -body {
    set text [document [write_log unmeasured.log "supply tt: iavdd_ua=128.8\nrow supply_current, met on the schematic: 128.8 uA (at most 170) at tt\nrow unit_margin, not measured: 12 of 12 runs gave no value: at tt"]]
    string match "*- unit_margin, not measured: 12 of 12*" $text
} -result 1

test later-log {a later log's row replaces an earlier one's} -body {
    set first [write_log first.log "compliance tt: fs_change_pct=0.06\nrow unit_margin, not measured: 1 of 1 runs gave no value: at tt"]
    set second [write_log second.log "compliance tt: unit_margin_mv=52\nrow unit_margin, met on the schematic: 52 mV (at least 0) at tt"]
    list [string match "*unit_margin*not measured*" [document $first $second]] \
        [string match "*unit_margin*not measured*" [document $second $first]]
} -result {0 1}

test unreadable-row {a row line of another form fails, naming the line} -body {
    document [write_log odd.log "supply tt: iavdd_ua=128.8\nrow supply_current was fine"]
} -returnCodes error -match glob -result {*odd.log:2: cannot read the row line*}

test netlist {the header names the netlist signoff reported} -body {
    string match "*run on the schematic.*" [document $known]
} -result 1

# BAD INPUT
test missing-log {a missing log fails} -body {
    document [file join $scratch nothing.log]
} -returnCodes error -match glob -result {*no such log}

test no-figures {a log without bench lines fails} -body {
    document [write_log empty.log "Not a sign-off."]
} -returnCodes error -match glob -result {*no bench figures}

test nan {a nan figure fails, naming file and line} -body {
    document [write_log nan.log "stability tt: pm_low_deg=82.1\nstability ss_hot: pm_low_deg=nan"]
} -returnCodes error -match glob -result {*nan.log:2: cannot read*}

test garbled {a pair without a number fails} -body {
    document [write_log garbled.log "step tt: settle_low_us=0.4, settle_high_us"]
} -returnCodes error -match glob -result {*garbled.log:1: cannot read*}

test no-netlist {a log whose rows name no netlist fails} -body {
    document [write_log bare.log "supply tt: iavdd_ua=128.8"]
} -returnCodes error -match glob -result {*which netlist*}

cleanupTests
