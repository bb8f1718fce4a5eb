#!/usr/bin/env tclsh
# Latch-up tie distance (LU.b) and wide-metal spacing of a flattened layout.
#
# Usage: layout_rules.tcl LAYOUT.cif, the CIF that Magic writes for the flattened top
# cell with the ihp-sg13g2 tech (flatten, then `cif write`). It reads boxes only, in one
# symbol with a DS scale that is a whole multiple of 0.0005 um (Magic writes DS 1 1 20,
# so one unit is 0.0005 um), and the layers
#   DIFF    active area; N+ is DIFF not under PSD, a substrate tie is DIFF under PSD
#   PSD     P+ implant
#   NWELL   N-well; N+ and ties inside it are left out
#   MET1 to MET5, MET7 (TopMetal2)
# Other layers are skipped. Coordinates are kept as integers in quarters of 0.001 um.
#
# LU.b: every N+ point outside a well lies within 20 um (Euclidean) of the union of the
# ties. The farthest point of each connected N+ area is found by branch and bound over
# its rectangles: the farthest point of a rectangle from one box is at a corner, so the
# smallest such corner distance over the ties bounds the rectangle from above, and
# rectangles that can still beat the best point found are split until the bound is
# within 0.00025 um of it.
#
# Wide-metal space: a shape's wide parts are found by cutting it into bands at every box
# edge, taking each maximal run of a band and stretching it across the bands while the
# shape covers the whole run. Such a rectangle wider than the rule's width in both
# directions is wide. Its space is checked against every such rectangle of another
# shape that lies beside it, where the two overlap along the facing edges by more than
# the rule's run. Notches inside one shape are not checked.

namespace eval layout_rules {
    variable quantum 0.00025
    variable tie_limit 20.0

    # name layer width run space, in um; width and run must be exceeded
    variable space_rules {
        m1       MET1 0.30 1.0  0.22
        m1_10um  MET1 10.0 10.0 0.60
        m2       MET2 0.39 1.0  0.24
        m2_10um  MET2 10.0 10.0 0.60
        m3       MET3 0.39 1.0  0.24
        m3_10um  MET3 10.0 10.0 0.60
        m4       MET4 0.39 1.0  0.24
        m4_10um  MET4 10.0 10.0 0.60
        m5       MET5 0.39 1.0  0.24
        m5_10um  MET5 10.0 10.0 0.60
        tm2      MET7 5.0  50.0 5.0
    }
    variable read_layers {NWELL DIFF PSD MET1 MET2 MET3 MET4 MET5 MET7}
}

proc layout_rules::quanta {um} {
    variable quantum
    return [expr {round($um / $quantum)}]
}

# READ CIF
# Returns a dict from layer to boxes {x1 y1 x2 y2} in quanta.
proc layout_rules::read_cif {path} {
    variable read_layers
    if {![file readable $path]} {
        error "layout $path is missing or unreadable"
    }
    set stream [open $path r]
    set text [read $stream]
    close $stream

    set symbols [dict create]
    set calls {}
    set symbol ""
    set layer ""
    set ended 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        set where "$path line $number"
        if {$ended} {
            error "$where follows End: $line"
        }
        if {[string index $line 0] eq "("} {
            if {![string match *)\; $line]} {
                error "$where is an unclosed comment: $line"
            }
            continue
        }
        if {[regexp {^End;?$} $line]} {
            set ended 1
            continue
        }
        if {![regexp {^(.*);$} $line -> command]} {
            error "$where is not a CIF command: $line"
        }
        set fields [regexp -all -inline {\S+} $command]
        set head [lindex $fields 0]
        switch -regexp -- $head {
            {^DS$} {
                lassign $fields - id scale_a scale_b
                if {$symbol ne "" || [llength $fields] != 4 || ![string is integer -strict $id] \
                        || ![string is integer -strict $scale_a] || ![string is integer -strict $scale_b]} {
                    error "$where is not a symbol start 'DS id a b' outside a symbol: $line"
                }
                if {$scale_a <= 0 || $scale_b <= 0 || (40 * $scale_a) % $scale_b != 0 \
                        || (40 * $scale_a / $scale_b) % 2 != 0} {
                    error "$where has scale $scale_a/$scale_b, not a whole multiple of 0.0005 um"
                }
                set symbol $id
                set factor [expr {40 * $scale_a / $scale_b}]
                set layer ""
                dict set symbols $symbol [dict create]
            }
            {^DF$} {
                if {$symbol eq "" || [llength $fields] != 1} {
                    error "$where ends no symbol: $line"
                }
                set symbol ""
            }
            {^9[0-9]*$} {
                # names and labels
            }
            {^L$} {
                if {$symbol eq "" || [llength $fields] != 2} {
                    error "$where sets a layer outside a symbol: $line"
                }
                set layer [lindex $fields 1]
            }
            {^B$} {
                if {$symbol eq "" || $layer eq ""} {
                    error "$where is a box outside a symbol or before its layer: $line"
                }
                set numbers [lrange $fields 1 end]
                foreach value $numbers {
                    if {![string is integer -strict $value]} {
                        error "$where is not a box of integers: $line"
                    }
                }
                if {[llength $numbers] == 6} {
                    lassign [lrange $numbers 4 5] along across
                    if {$along != 0 && $across == 0} {
                        set numbers [lrange $numbers 0 3]
                    } elseif {$along == 0 && $across != 0} {
                        set numbers [list [lindex $numbers 1] [lindex $numbers 0] {*}[lrange $numbers 2 3]]
                    } else {
                        error "$where is a box at an angle: $line"
                    }
                }
                if {[llength $numbers] != 4} {
                    error "$where is not a box 'B length width x y': $line"
                }
                lassign $numbers length width centre_x centre_y
                if {$length <= 0 || $width <= 0} {
                    error "$where is a box with no area: $line"
                }
                if {$layer ni $read_layers} {
                    continue
                }
                set half_x [expr {$length * $factor / 2}]
                set half_y [expr {$width * $factor / 2}]
                set x [expr {$centre_x * $factor}]
                set y [expr {$centre_y * $factor}]
                dict update symbols $symbol boxes {
                    dict lappend boxes $layer [list [expr {$x - $half_x}] [expr {$y - $half_y}] \
                        [expr {$x + $half_x}] [expr {$y + $half_y}]]
                }
            }
            {^C$} {
                if {$symbol ne ""} {
                    error "$where calls a cell inside a symbol; flatten the layout before writing CIF"
                }
                if {[llength $fields] != 2 || ![string is integer -strict [lindex $fields 1]]} {
                    error "$where places a cell with a transform; flatten the layout before writing CIF"
                }
                lappend calls [lindex $fields 1] $number
            }
            default {
                error "$where is not a command this script reads (boxes only): $line"
            }
        }
    }
    if {!$ended} {
        error "$path has no End line, so it may be cut short"
    }
    if {$symbol ne ""} {
        error "$path ends inside symbol $symbol"
    }
    if {[llength $calls] == 0} {
        error "$path places no cell at its top level"
    }

    set layers [dict create]
    foreach {id line} $calls {
        if {![dict exists $symbols $id]} {
            error "$path line $line places symbol $id, which it does not define"
        }
        dict for {name boxes} [dict get $symbols $id] {
            dict lappend layers $name {*}$boxes
        }
    }
    return $layers
}

# BOX ALGEBRA
proc layout_rules::overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 && $bx1 < $ax2 && $ay1 < $by2 && $by1 < $ay2}]
}

proc layout_rules::touch {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2}]
}

proc layout_rules::subtract {boxes cutters} {
    set result {}
    foreach box $boxes {
        set pieces [list $box]
        foreach cutter $cutters {
            lassign $cutter cx1 cy1 cx2 cy2
            set kept {}
            foreach piece $pieces {
                if {![overlap $piece $cutter]} {
                    lappend kept $piece
                    continue
                }
                lassign $piece x1 y1 x2 y2
                if {$y1 < $cy1} {
                    lappend kept [list $x1 $y1 $x2 $cy1]
                }
                if {$cy2 < $y2} {
                    lappend kept [list $x1 $cy2 $x2 $y2]
                }
                set low [expr {max($y1, $cy1)}]
                set high [expr {min($y2, $cy2)}]
                if {$x1 < $cx1} {
                    lappend kept [list $x1 $low $cx1 $high]
                }
                if {$cx2 < $x2} {
                    lappend kept [list $cx2 $low $x2 $high]
                }
            }
            set pieces $kept
        }
        lappend result {*}$pieces
    }
    return $result
}

proc layout_rules::intersect {boxes others} {
    set result {}
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        foreach other $others {
            if {[overlap $box $other]} {
                lassign $other ox1 oy1 ox2 oy2
                lappend result [list [expr {max($x1, $ox1)}] [expr {max($y1, $oy1)}] \
                    [expr {min($x2, $ox2)}] [expr {min($y2, $oy2)}]]
            }
        }
    }
    return $result
}

# CONNECTED SHAPES
# Returns a list of groups, each a list of box indices; boxes that touch are joined.
proc layout_rules::groups {boxes} {
    set count [llength $boxes]
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    set order [lsort -integer -indices -index 0 $boxes]
    set position 0
    foreach first $order {
        set box [lindex $boxes $first]
        set right [lindex $box 2]
        foreach second [lrange $order [expr {$position + 1}] end] {
            set other [lindex $boxes $second]
            if {[lindex $other 0] > $right} {
                break
            }
            if {[touch $box $other]} {
                set root_a [find_root parent $first]
                set root_b [find_root parent $second]
                if {$root_a != $root_b} {
                    lset parent $root_a $root_b
                }
            }
        }
        incr position
    }
    set members [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend members [find_root parent $index] $index
    }
    return [dict values $members]
}

proc layout_rules::find_root {parent_name index} {
    upvar 1 $parent_name parent
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# LU.b
proc layout_rules::distance2 {x y box} {
    lassign $box x1 y1 x2 y2
    set dx [expr {max($x1 - $x, 0, $x - $x2)}]
    set dy [expr {max($y1 - $y, 0, $y - $y2)}]
    return [expr {$dx * $dx + $dy * $dy}]
}

proc layout_rules::nearest2 {x y ties} {
    set best -1
    foreach tie $ties {
        set value [distance2 $x $y $tie]
        if {$best < 0 || $value < $best} {
            set best $value
        }
    }
    return $best
}

# Squared distance from the nearest tie to the farthest point of the area's rectangles.
proc layout_rules::farthest2 {rectangles ties} {
    variable quantum
    set best 0
    set stack {}
    foreach rectangle $rectangles {
        lappend stack [list $rectangle $ties]
    }
    while {[llength $stack] > 0} {
        lassign [lindex $stack end] rectangle candidates
        set stack [lrange $stack 0 end-1]
        lassign $rectangle x1 y1 x2 y2
        set corners [list $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2]

        set bound -1
        foreach tie $candidates {
            set far 0
            foreach {x y} $corners {
                set far [expr {max($far, [distance2 $x $y $tie])}]
            }
            if {$bound < 0 || $far < $bound} {
                set bound $far
            }
        }
        foreach {x y} $corners {
            set best [expr {max($best, [nearest2 $x $y $candidates])}]
        }
        if {sqrt($bound) - sqrt($best) <= 1.0 || ($x2 - $x1 <= 1 && $y2 - $y1 <= 1)} {
            continue
        }

        # ties farther from the whole rectangle than the bound are never nearest
        set kept {}
        foreach tie $candidates {
            lassign $tie tx1 ty1 tx2 ty2
            set dx [expr {max($tx1 - $x2, 0, $x1 - $tx2)}]
            set dy [expr {max($ty1 - $y2, 0, $y1 - $ty2)}]
            if {$dx * $dx + $dy * $dy <= $bound} {
                lappend kept $tie
            }
        }
        set middle_x [expr {($x1 + $x2) / 2}]
        set middle_y [expr {($y1 + $y2) / 2}]
        if {$x2 - $x1 >= 2 * ($y2 - $y1)} {
            set halves [list [list $x1 $y1 $middle_x $y2] [list $middle_x $y1 $x2 $y2]]
        } elseif {$y2 - $y1 >= 2 * ($x2 - $x1)} {
            set halves [list [list $x1 $y1 $x2 $middle_y] [list $x1 $middle_y $x2 $y2]]
        } else {
            set halves [list [list $x1 $y1 $middle_x $middle_y] [list $middle_x $y1 $x2 $middle_y] \
                [list $x1 $middle_y $middle_x $y2] [list $middle_x $middle_y $x2 $y2]]
        }
        foreach half $halves {
            lappend stack [list $half $kept]
        }
    }
    return $best
}

# Returns the worst distance in um and the number of N+ areas beyond the limit.
proc layout_rules::tie_distance {layers} {
    variable quantum
    variable tie_limit
    foreach name {DIFF PSD NWELL} {
        set $name [expr {[dict exists $layers $name] ? [dict get $layers $name] : {}}]
    }
    set nplus [subtract $DIFF [concat $PSD $NWELL]]
    if {[llength $nplus] == 0} {
        error "no N+ diffusion outside an N-well (DIFF not under PSD or NWELL)"
    }
    set ties [subtract [intersect $DIFF $PSD] $NWELL]

    set areas [groups $nplus]
    if {[llength $ties] == 0} {
        # no tie at all: every area fails, and the distance is printed as 1e9 um
        return [list 1e9 [llength $areas] [llength $areas]]
    }
    set worst 0
    set violations 0
    set limit [quanta $tie_limit]
    foreach area $areas {
        set rectangles {}
        foreach index $area {
            lappend rectangles [lindex $nplus $index]
        }
        set far [farthest2 $rectangles $ties]
        if {$far > $limit * $limit} {
            incr violations
        }
        set worst [expr {max($worst, $far)}]
    }
    return [list [expr {sqrt($worst) * $quantum}] $violations [llength $areas]]
}

# WIDE PARTS OF ONE SHAPE
# Bands are cut at every box edge along one axis; each maximal run of a band is stretched
# over its neighbours while they cover it. Done along both axes.
proc layout_rules::rectangles {boxes} {
    if {[llength $boxes] == 1} {
        return $boxes
    }
    set found [dict create]
    foreach axis {0 1} {
        set other [expr {1 - $axis}]
        set edges {}
        foreach box $boxes {
            lappend edges [lindex $box [expr {$axis + 0}]] [lindex $box [expr {$axis + 2}]]
        }
        set edges [lsort -integer -unique $edges]

        # merged runs of each band, across the axis
        set bands {}
        foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
            set spans {}
            foreach box $boxes {
                if {[lindex $box $axis] <= $low && [lindex $box [expr {$axis + 2}]] >= $high} {
                    lappend spans [list [lindex $box $other] [lindex $box [expr {$other + 2}]]]
                }
            }
            set merged {}
            foreach span [lsort -integer -index 0 $spans] {
                lassign $span from to
                if {[llength $merged] > 0 && $from <= [lindex $merged end 1]} {
                    lset merged end 1 [expr {max($to, [lindex $merged end 1])}]
                } else {
                    lappend merged [list $from $to]
                }
            }
            lappend bands $merged
        }

        set last [expr {[llength $bands] - 1}]
        for {set band 0} {$band <= $last} {incr band} {
            foreach run [lindex $bands $band] {
                lassign $run from to
                set first $band
                while {$first > 0 && [covers [lindex $bands [expr {$first - 1}]] $from $to]} {
                    incr first -1
                }
                set final $band
                while {$final < $last && [covers [lindex $bands [expr {$final + 1}]] $from $to]} {
                    incr final
                }
                set start [lindex $edges $first]
                set end [lindex $edges [expr {$final + 1}]]
                if {$axis == 0} {
                    dict set found [list $start $from $end $to] 1
                } else {
                    dict set found [list $from $start $to $end] 1
                }
            }
        }
    }
    return [dict keys $found]
}

proc layout_rules::covers {runs from to} {
    foreach run $runs {
        if {[lindex $run 0] <= $from && [lindex $run 1] >= $to} {
            return 1
        }
    }
    return 0
}

# WIDE-METAL SPACE
# Returns a dict: violations, and per rule its count and smallest space in um (or "").
proc layout_rules::wide_space {layers} {
    variable space_rules
    variable quantum
    set any 0
    foreach {name layer width run space} $space_rules {
        if {[dict exists $layers $layer] && [llength [dict get $layers $layer]] > 0} {
            set any 1
        }
    }
    if {!$any} {
        error "no metal on MET1 to MET5 or MET7"
    }

    set shapes [dict create]
    set result [dict create violations 0]
    foreach {name layer width run space} $space_rules {
        if {![dict exists $shapes $layer]} {
            set pieces {}
            if {[dict exists $layers $layer]} {
                set boxes [dict get $layers $layer]
                set shape 0
                foreach group [groups $boxes] {
                    set members {}
                    foreach index $group {
                        lappend members [lindex $boxes $index]
                    }
                    foreach rectangle [rectangles $members] {
                        lappend pieces [list $shape $rectangle]
                    }
                    incr shape
                }
            }
            dict set shapes $layer $pieces
        }
        set pieces [dict get $shapes $layer]

        set width_q [quanta $width]
        set run_q [quanta $run]
        set space_q [quanta $space]
        set failed [dict create]
        set smallest ""
        foreach wide $pieces {
            lassign $wide shape rectangle
            lassign $rectangle x1 y1 x2 y2
            if {$x2 - $x1 <= $width_q || $y2 - $y1 <= $width_q} {
                continue
            }
            foreach piece $pieces {
                lassign $piece neighbour other
                if {$neighbour == $shape} {
                    continue
                }
                lassign $other ox1 oy1 ox2 oy2
                set gap_x [expr {max($ox1 - $x2, $x1 - $ox2)}]
                set gap_y [expr {max($oy1 - $y2, $y1 - $oy2)}]
                # side by side: apart on one axis, overlapping on the other by the run
                if {$gap_x > 0 && $gap_y < 0} {
                    set gap $gap_x
                    set along [expr {min($y2, $oy2) - max($y1, $oy1)}]
                } elseif {$gap_y > 0 && $gap_x < 0} {
                    set gap $gap_y
                    set along [expr {min($x2, $ox2) - max($x1, $ox1)}]
                } else {
                    continue
                }
                if {$along <= $run_q} {
                    continue
                }
                if {$smallest eq "" || $gap < $smallest} {
                    set smallest $gap
                }
                if {$gap < $space_q} {
                    dict set failed [lsort -integer [list $shape $neighbour]] 1
                }
            }
        }
        dict set result $name [list [dict size $failed] \
            [expr {$smallest eq "" ? "" : $smallest * $quantum}]]
        dict incr result violations [dict size $failed]
    }
    return $result
}

# MAIN
proc layout_rules::main {arguments} {
    variable space_rules
    if {[llength $arguments] != 1} {
        error "usage: layout_rules.tcl LAYOUT.cif"
    }
    set path [lindex $arguments 0]
    set layers [read_cif $path]
    if {[catch {
        lassign [tie_distance $layers] worst violations areas
        set spaces [wide_space $layers]
    } message]} {
        error "$path: $message"
    }

    puts [format "lub_worst_um = %.4f" $worst]
    puts "lub_violations = $violations"
    puts "lub_areas = $areas"
    puts "wide_space_violations = [dict get $spaces violations]"
    foreach {name layer width run space} $space_rules {
        lassign [dict get $spaces $name] count smallest
        puts "wide_space_violations_$name = $count"
        if {$smallest ne ""} {
            puts [format "wide_space_min_%s_um = %.4f" $name $smallest]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {layout_rules::main $argv} message]} {
        puts stderr "layout_rules: $message"
        exit 1
    }
}
