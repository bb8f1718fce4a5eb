# Types out an xschem leaf schematic and its symbol from a device list.
# A cell script sources this file, calls pin, section, mos and sub, then write_cell.
# Every device stands in a row under its section title, its pins joined by net labels,
# with the reason for its size written under it.

namespace eval place {
    variable items {}
    variable pins {}
    variable row -1
    variable column 0
    variable label 0
    variable pitch_x 320
    variable pitch_y 260
    variable per_row 8
}

# pin NAME DIRECTION: DIRECTION is in (left side of the symbol) or inout (right side).
proc place::pin {name direction} {
    variable pins
    lappend pins [list $name $direction]
}

proc place::section {title} {
    variable items
    variable row
    variable column
    variable pitch_y
    incr row
    set column 0
    lappend items [format {T {%s} 0 %d 0 0 0 0.35 0.35 {}} $title [expr {$row * $pitch_y - 90}]]
}

proc place::next_slot {} {
    variable row
    variable column
    variable per_row
    variable pitch_x
    variable pitch_y
    if {$column == $per_row} {
        incr row
        set column 0
    }
    set slot [list [expr {$column * $pitch_x}] [expr {$row * $pitch_y}]]
    incr column
    return $slot
}

proc place::net_label {x y net flip} {
    variable items
    variable label
    incr label
    lappend items [format {C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}} $x $y $flip $label $net]
}

# mos NAME MODEL D G S B W L NG COMMENT, with W and L in um.
proc place::mos {name model d g s b w l ng comment} {
    variable items
    lassign [next_slot] x y
    lappend items [format "C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s\nl=%su\nw=%su\nng=%d\nm=1\nmodel=%s\nspiceprefix=X\n}" \
        $model $x $y $name $l $w $ng $model]
    # nmos: drain at the top; pmos: source at the top.
    if {[string match *nmos $model]} {
        set top $d
        set bottom $s
    } else {
        set top $s
        set bottom $d
    }
    net_label [expr {$x + 20}] [expr {$y - 30}] $top 1
    net_label [expr {$x - 20}] $y $g 0
    net_label [expr {$x + 20}] [expr {$y + 30}] $bottom 1
    net_label [expr {$x + 20}] $y $b 1
    lappend items [format {T {%s} %d %d 0 0 0 0.2 0.2 {}} $comment [expr {$x - 20}] [expr {$y + 45}]]
}

# cap NAME TOP BOTTOM W L COMMENT: a kit MIM capacitor, W and L in um.
proc place::cap {name top bottom w l comment} {
    variable items
    lassign [next_slot] x y
    lappend items [format "C {sg13g2_pr/cap_cmim.sym} %d %d 0 0 {name=%s\nmodel=cap_cmim\nw=%se-6\nl=%se-6\nm=1\nspiceprefix=X\n}" \
        $x $y $name $w $l]
    net_label $x [expr {$y - 30}] $top 1
    net_label $x [expr {$y + 30}] $bottom 1
    lappend items [format {T {%s} %d %d 0 0 0 0.2 0.2 {}} $comment [expr {$x - 20}] [expr {$y + 45}]]
}

# sub NAME SYMBOL {PIN DX DY NET ...} COMMENT: DX and DY place each net label on the
# symbol's pin, relative to the symbol's origin.
proc place::sub {name symbol connections comment} {
    variable items
    lassign [next_slot] x y
    set x [expr {$x + 80}]
    lappend items [format {C {%s.sym} %d %d 0 0 {name=%s}} $symbol $x $y $name]
    foreach {pin dx dy net} $connections {
        net_label [expr {$x + $dx}] [expr {$y + $dy}] $net [expr {$dx > 0}]
    }
    lappend items [format {T {%s} %d %d 0 0 0 0.2 0.2 {}} $comment [expr {$x - 60}] [expr {$y + 95}]]
}

# register Q_COMMENT S_COMMENT: the DVDD master-slave register shared by switch_driver
# and range_latch. It captures d on CLK falling (ck and ckb from the bank), clears to q
# low with rst_n low whatever the clock, and leaves q (high: steer or high range) and
# its complement s for the level shifter.
proc place::register {q_comment s_comment} {
    set lvn sg13_lv_nmos
    set lvp sg13_lv_pmos
    section {MASTER, TRANSPARENT WHILE CLK HIGH}
    mos Mt1n $lvn d ck m dvss 0.3 0.13 1 {write gate; d comes from a driven logic output}
    mos Mt1p $lvp d ckb m dvdd 0.3 0.13 1 {passes the high level of d}
    mos Mm1p $lvp mo m dvdd dvdd 0.6 0.13 1 {master output, NAND with rst_n; wide, as it writes the slave}
    mos Mm2p $lvp mo rst_n dvdd dvdd 0.3 0.13 1 {reset forces mo high, the dump value}
    mos Mm1n $lvn mo m nm dvss 0.3 0.13 1 {NAND pull-down}
    mos Mm2n $lvn nm rst_n dvss dvss 0.3 0.13 1 {cut by reset}
    mos Mtnm $lvp nm rst_n mo dvdd 0.15 0.13 1 {ties nm to mo in reset, when both NAND pull-downs may be off; never on with Mm2n}
    mos Mkmp $lvp m mo dvdd dvdd 0.15 1 1 {keeper, 1 um long, so that every write beats it}
    mos Mkmn $lvn m mo dvss dvss 0.15 1 1 {keeper, 1 um long}
    section {SLAVE, TRANSPARENT WHILE CLK LOW}
    mos Mt2n $lvn mo ckb s dvss 0.6 0.13 1 {slave write gate}
    mos Mt2p $lvp mo ck s dvdd 0.6 0.13 1 {wide: with the NAND pull-up it writes s high against the keeper at 1.08 V and ss_cold}
    mos Mqp $lvp q s dvdd dvdd 0.3 0.13 1 $q_comment
    mos Mqn $lvn q s dvss dvss 0.3 0.13 1 {q pull-down}
    mos Mksp $lvp s q dvdd dvdd 0.15 1 1 {keeper, 1 um long}
    mos Mksn $lvn s q dvss dvss 0.15 1 1 {keeper, 1 um long; the write and the reset pull-up beat it}
    mos Mr $lvp s rst_n dvdd dvdd 0.3 0.13 1 $s_comment
}

# level_shifter B_COMMENT: the cross-coupled AVDD level shifter shared by switch_driver and
# range_latch. q pulls a low and s pulls b low, each through a thin input under an hv
# cascode whose gate sits at DVDD. The pair powers up with b low, the state that reset
# sets, and hold keeps it there while DVDD is not valid.
proc place::level_shifter {b_comment} {
    set lvn sg13_lv_nmos
    set hvn sg13_hv_nmos
    set hvp sg13_hv_pmos
    section {LEVEL SHIFTER}
    mos Mpa $hvp a b avdd avdd 0.3 0.4 1 {minimum pull-up, the weakest the legs must beat}
    mos Mpb $hvp b a avdd avdd 0.3 0.4 1 {minimum pull-up}
    mos Mca $hvn a dvdd xa avss 6 0.45 1 {cascode at DVDD: keeps xa under DVDD, wide for 1.08 V of gate drive at sf_cold}
    mos Mcb $hvn b dvdd xb avss 6 0.45 1 {cascode at DVDD}
    mos Mda $lvn xa q dvss dvss 3 0.13 1 {thin input, never sees more than DVDD}
    mos Mdb $lvn xb s dvss dvss 3 0.13 1 $b_comment
    mos Mgb $hvn b hold avss avss 0.3 0.45 1 {the power guard holds b low while DVDD is not valid}
    cap Cb b avss 5.2 5.2 {40 fF, twice the load on a: with both supplies rising together the guard may not hold, and the pair powers up with b low, the reset state, so nothing flips when reset arrives}
}

proc place::write_file {path text} {
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
}

# write_cell DIR CELL BANNER: writes DIR/CELL.sch and DIR/CELL.sym.
proc place::write_cell {dir cell banner} {
    variable items
    variable pins
    set header "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    set body {}
    set y -400
    set index 0
    foreach pin $pins {
        lassign $pin name direction
        incr index
        set symbol [expr {$direction eq "in" ? "ipin.sym" : "iopin.sym"}]
        lappend body [format {C {%s} -400 %d 0 0 {name=p%d lab=%s}} $symbol $y $index $name]
        incr y 30
    }
    lappend body [format {T {%s} 0 -400 0 0 0 0.3 0.3 {}} $banner]
    write_file [file join $dir $cell.sch] "$header[join [concat $body $items] \n]\n"

    set left {}
    set right {}
    foreach pin $pins {
        lassign $pin name direction
        if {$direction eq "in"} {lappend left $name} else {lappend right $name}
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set half [expr {$rows * 20 + 10}]
    set symbol [list "v {xschem version=3.4.7 file_version=1.2}" "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" "V {}" "S {}" "E {}" \
        "L 4 -100 -$half 100 -$half {}" "L 4 100 -$half 100 $half {}" \
        "L 4 100 $half -100 $half {}" "L 4 -100 $half -100 -$half {}"]
    foreach side {left right} x0 {-120 120} {
        set y [expr {20 - $half}]
        foreach name [set $side] {
            set pin_dir [expr {$side eq "left" ? "in" : "inout"}]
            lappend symbol [format {B 5 %.1f %.1f %.1f %.1f {name=%s dir=%s}} \
                [expr {$x0 - 2.5}] [expr {$y - 2.5}] [expr {$x0 + 2.5}] [expr {$y + 2.5}] $name $pin_dir]
            if {$side eq "left"} {
                lappend symbol "L 7 -120 $y -100 $y {}" [format {T {%s} -95 %d 0 0 0.2 0.2 {}} $name [expr {$y - 6}]]
            } else {
                lappend symbol "L 7 100 $y 120 $y {}" [format {T {%s} 95 %d 0 1 0.2 0.2 {}} $name [expr {$y - 6}]]
            }
            incr y 40
        }
    }
    lappend symbol "T {@name} -100 [expr {-$half - 25}] 0 0 0.25 0.25 {}" "T {@symname} -100 [expr {$half + 5}] 0 0 0.2 0.2 {}"
    write_file [file join $dir $cell.sym] "[join $symbol \n]\n"
}
