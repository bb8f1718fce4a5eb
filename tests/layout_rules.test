package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join $here .. scripts layout_rules.tcl]
set cases [file join $here cases]

# Runs the script on a case as the bench does and returns its figures as a dict.
proc measure {name} {
    global script cases
    set output [exec tclsh $script [file join $cases layout_$name.cif]]
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> key value]} {
            error "unparsed output line: $line"
        }
        dict set figures $key $value
    }
    return $figures
}

proc figures {name keys} {
    set figures [measure $name]
    set values {}
    foreach key $keys {
        if {[dict exists $figures $key]} {
            lappend values [dict get $figures $key]
        } else {
            lappend values none
        }
    }
    return $values
}

# Exit status and message of a run that must fail.
proc refused {path} {
    global script
    set status [catch {exec tclsh $script $path} message]
    return [list $status [string match layout_rules:* $message] $message]
}

set lub {lub_worst_um lub_violations lub_areas}

# LU.b, TIE AT ONE END
# The tie abuts the N+ box, so a box-to-box distance would read 0.
test lub-end-1 {a tie 19.9 um from the far end passes} -body {
    figures lub_19p9 $lub
} -result {19.9000 0 1}

test lub-end-2 {a tie 20.1 um from the far end fails} -body {
    figures lub_20p1 $lub
} -result {20.1000 1 1}

# LU.b, TIES AT BOTH ENDS
# Every corner touches a tie; the farthest point is mid-way along the box.
test lub-middle-1 {39.8 um between two ties reads 19.9 um at the middle} -body {
    figures lub_two_ties_19p9 $lub
} -result {19.9000 0 1}

test lub-middle-2 {40.2 um between two ties reads 20.1 um at the middle} -body {
    figures lub_two_ties_20p1 $lub
} -result {20.1000 1 1}

# LU.b, DIAGONAL
# A 12 x 16 um box with a tie at one corner: 20 um to the far corner, not 16 or 28.
test lub-diagonal-1 {the far corner of a 12 x 16 um box is 20 um away and passes} -body {
    figures lub_diagonal_20 $lub
} -result {20.0000 0 1}

test lub-diagonal-2 {the same scaled to 12.06 x 16.08 um reads 20.1 um and fails} -body {
    figures lub_diagonal_20p1 $lub
} -result {20.1000 1 1}

# LU.b, WELLS
test lub-well-1 {a tie inside a well does not count: 30 um to the outer tie, not 11 um} -body {
    figures lub_tie_in_well $lub
} -result {30.0000 1 1}

test lub-well-2 {N+ inside a well 100 um from any tie does not count} -body {
    figures lub_nplus_in_well $lub
} -result {10.0000 0 1}

# LU.b, WORST OF SEVERAL AREAS
# Areas of 21, 25 and 5 um from their ties, in two orders.
test lub-worst-1 {the 25 um area is the worst when it is drawn second} -body {
    figures lub_order_a $lub
} -result {25.0000 2 3}

test lub-worst-2 {the 25 um area is the worst when the order is reversed} -body {
    figures lub_order_b $lub
} -result {25.0000 2 3}

test lub-no-tie-1 {N+ with no tie at all fails} -body {
    figures lub_no_tie $lub
} -result {1000000000.0000 1 1}

# METAL1 BESIDE A 0.31 UM LINE
# The neighbour is 0.2 um wide and runs 5 um along the line unless the name says otherwise.
set m1 {wide_space_violations wide_space_violations_m1 wide_space_min_m1_um}

test m1-gap-1 {0.21 um fails} -body {
    figures m1_gap_0p21 $m1
} -result {1 1 0.2100}

test m1-gap-2 {0.23 um passes} -body {
    figures m1_gap_0p23 $m1
} -result {0 0 0.2300}

test m1-width-1 {0.21 um beside a 0.29 um line is no wide space} -body {
    figures m1_width_0p29 $m1
} -result {0 0 none}

test m1-run-1 {0.21 um over a 0.9 um run is no wide space} -body {
    figures m1_run_0p9 $m1
} -result {0 0 none}

test m1-run-2 {0.21 um over a 1.1 um run fails} -body {
    figures m1_run_1p1 $m1
} -result {1 1 0.2100}

test m1-vertical-1 {vertical lines with the narrow one on the left, 0.21 um, fail} -body {
    figures m1_vertical_0p21 $m1
} -result {1 1 0.2100}

test m1-split-1 {a 0.31 um line drawn as two 0.155 um boxes is wide} -body {
    figures m1_split_line $m1
} -result {1 1 0.2100}

# Pairs at 0.21 and 0.25 um, in two orders.
test m1-worst-1 {the smaller space wins when it is drawn first} -body {
    figures m1_order_a $m1
} -result {1 1 0.2100}

test m1-worst-2 {the smaller space wins when it is drawn last} -body {
    figures m1_order_b $m1
} -result {1 1 0.2100}

# METAL2 BESIDE A 0.40 UM LINE
set m2 {wide_space_violations wide_space_violations_m2 wide_space_min_m2_um}

test m2-gap-1 {0.23 um fails} -body {
    figures m2_gap_0p23 $m2
} -result {1 1 0.2300}

test m2-gap-2 {0.25 um passes} -body {
    figures m2_gap_0p25 $m2
} -result {0 0 0.2500}

test m2-width-1 {0.23 um beside a 0.38 um line is no wide space} -body {
    figures m2_width_0p38 $m2
} -result {0 0 none}

test m2-run-1 {0.23 um over a 0.9 um run is no wide space} -body {
    figures m2_run_0p9 $m2
} -result {0 0 none}

test m2-run-2 {0.23 um over a 1.1 um run fails} -body {
    figures m2_run_1p1 $m2
} -result {1 1 0.2300}

test m3-m5-1 {the Metal2 case on Metal3, Metal4 and Metal5 fails once on each} -body {
    figures m3_m5_gap_0p23 {wide_space_violations wide_space_violations_m3 wide_space_violations_m4 \
        wide_space_violations_m5 wide_space_violations_m2}
} -result {3 1 1 1 0}

# 10 UM LINES
# A 20 um plate 10.5 um wide with a 0.5 um neighbour; 0.5 um passes the 0.22 um rule.
set wide {wide_space_violations wide_space_violations_m1 wide_space_violations_m1_10um wide_space_min_m1_10um_um}

test m1-10um-gap-1 {0.5 um beside a 10.5 um plate fails the 0.6 um rule only} -body {
    figures m1_10um_gap_0p5 $wide
} -result {1 0 1 0.5000}

test m1-10um-gap-2 {0.7 um passes} -body {
    figures m1_10um_gap_0p7 $wide
} -result {0 0 0 0.7000}

test m1-10um-width-1 {0.5 um beside a 9.9 um plate passes} -body {
    figures m1_10um_width_9p9 $wide
} -result {0 0 0 none}

test m1-10um-run-1 {0.5 um over a 9.9 um run passes} -body {
    figures m1_10um_run_9p9 $wide
} -result {0 0 0 none}

test m1-10um-run-2 {0.5 um over a 10.1 um run fails} -body {
    figures m1_10um_run_10p1 $wide
} -result {1 0 1 0.5000}

# TOPMETAL2
# A 60 um line 5.1 um wide with a 2 um neighbour.
set tm2 {wide_space_violations wide_space_violations_tm2 wide_space_min_tm2_um}

test tm2-gap-1 {4.9 um fails} -body {
    figures tm2_gap_4p9 $tm2
} -result {1 1 4.9000}

test tm2-gap-2 {5.1 um passes} -body {
    figures tm2_gap_5p1 $tm2
} -result {0 0 5.1000}

test tm2-width-1 {4.9 um beside a 4.9 um line is no wide space} -body {
    figures tm2_width_4p9 $tm2
} -result {0 0 none}

test tm2-run-1 {4.9 um over a 49 um run is no wide space} -body {
    figures tm2_run_49 $tm2
} -result {0 0 none}

test tm2-run-2 {4.9 um over a 51 um run fails} -body {
    figures tm2_run_51 $tm2
} -result {1 1 4.9000}

# BAD INPUT
test input-missing-1 {a missing layout fails} -body {
    lrange [refused [file join $cases layout_no_such_file.cif]] 0 1
} -result {1 1}

test input-garbled-1 {a garbled box fails, naming file and line} -body {
    set result [refused [file join $cases layout_garbled.cif]]
    list {*}[lrange $result 0 1] [string match {*layout_garbled.cif line 5 *} [lindex $result 2]]
} -result {1 1 1}

test input-scale-1 {a scale that is no multiple of 0.0005 um fails} -body {
    set result [refused [file join $cases layout_scale.cif]]
    list {*}[lrange $result 0 1] [string match {*line 1 has scale 1/3*} [lindex $result 2]]
} -result {1 1 1}

test input-nested-1 {a cell placed inside a symbol fails} -body {
    set result [refused [file join $cases layout_nested.cif]]
    list {*}[lrange $result 0 1] [string match {*line 3 calls a cell*flatten*} [lindex $result 2]]
} -result {1 1 1}

test input-cut-1 {a file with no End fails} -body {
    set result [refused [file join $cases layout_cut.cif]]
    list {*}[lrange $result 0 1] [string match {*no End*} [lindex $result 2]]
} -result {1 1 1}

test input-no-nplus-1 {a layout with no N+ fails} -body {
    set result [refused [file join $cases layout_no_nplus.cif]]
    list {*}[lrange $result 0 1] [string match {*no N+*} [lindex $result 2]]
} -result {1 1 1}

test input-no-metal-1 {a layout with no metal the rules read fails} -body {
    set result [refused [file join $cases layout_no_metal.cif]]
    list {*}[lrange $result 0 1] [string match {*no metal*} [lindex $result 2]]
} -result {1 1 1}

test input-usage-1 {no argument fails} -body {
    catch {exec tclsh $script} message
} -result 1

cleanupTests
