set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root spice unit_order.tcl]
set out [file join $root build layout]

# Start from an empty folder, because Magic loads a unit_array.mag left by an earlier
# run and paints over it, so shapes the script no longer draws would stay.
file delete -force $out
file mkdir $out
cd $out

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc port_label {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
}

# UNIT DEVICES
# Gates joined on Metal1 at both ends; the generator's default gate vias fail M2.b there.
set source [magic::gencell_makecell sg13g2::sg13_hv_nmos w 6 l 1.2 nf 4 conn_gates 1 viagate 0]
set cascode [magic::gencell_makecell sg13g2::sg13_hv_nmos w 4 l 0.5 nf 10 conn_gates 1 viagate 0]

# SITE GEOMETRY (um, from the site's lower left corner)
set pitch_x 13.6
set pitch_y 15.6
set device_x 6.6
set source_y 4.9
set cascode_y 11.7
set track_x0 3.45                  ;# tail track of grid row 0
set track_pitch 0.9
set track_width 0.3
set strap_width 9.0                ;# TopMetal1, one a column
set sites [expr {$size + 2}]
set width [expr {$sites * $pitch_x}]
set height [expr {$sites * $pitch_y}]
set bottom -1.0

edit
load unit_array
box 0 0 0 0

proc place {cell x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
}

# ONE SITE
# Source device below, cascode above, substrate tie along the bottom edge. In the
# source device the outer and centre contact columns are AVSS and the other two are
# the mid node; in the cascode the even columns are the mid node and the odd ones
# the tail.
proc site {x y tied} {
    global source cascode device_x source_y cascode_y pitch_x

    place $source [expr {$x + $device_x}] [expr {$y + $source_y}]
    place $cascode [expr {$x + $device_x}] [expr {$y + $cascode_y}]

    # substrate tie and AVSS bar
    rect hvpsd $x [expr {$y + 0.3}] [expr {$x + $pitch_x}] [expr {$y + 0.9}]
    rect metal1 $x [expr {$y + 0.25}] [expr {$x + $pitch_x}] [expr {$y + 0.95}]
    for {set tie [expr {$x + 0.3}]} {$tie < $x + $pitch_x - 0.5} {set tie [expr {$tie + 0.8}]} {
        rect hvpsc $tie [expr {$y + 0.52}] [expr {$tie + 0.16}] [expr {$y + 0.68}]
    }
    rect metal2 [expr {$x + 3.2}] [expr {$y + 0.1}] [expr {$x + 13.2}] [expr {$y + 1.1}]

    # AVSS stack from the tie to Metal5
    set x1 [expr {$x + 12.3}]
    set x2 [expr {$x + 13.1}]
    set y1 [expr {$y + 0.35}]
    set y2 [expr {$y + 0.85}]
    rect via1 $x1 $y1 $x2 $y2
    rect metal3 [expr {$x + 12.2}] [expr {$y + 0.1}] [expr {$x + 13.2}] [expr {$y + 1.1}]
    rect via2 $x1 $y1 $x2 $y2
    rect metal4 [expr {$x + 12.2}] [expr {$y + 0.1}] [expr {$x + 13.2}] [expr {$y + 1.1}]
    rect via3 $x1 $y1 $x2 $y2
    rect via4 $x1 $y1 $x2 $y2

    # source device: AVSS columns down to the bar, mid columns up to the mid bar
    set sy [expr {$y + $source_y}]
    foreach offset {-3.16 0 3.16} {
        set cx [expr {$x + $device_x + $offset}]
        rect metal2 [expr {$cx - 0.1}] [expr {$y + 1.0}] [expr {$cx + 0.1}] [expr {$sy - 2.9}]
    }
    foreach offset {-1.58 1.58} {
        set cx [expr {$x + $device_x + $offset}]
        rect metal2 [expr {$cx - 0.1}] [expr {$sy + 2.9}] [expr {$cx + 0.1}] [expr {$y + 8.5}]
    }
    rect metal2 [expr {$x + 2.1}] [expr {$y + 8.4}] [expr {$x + 11.1}] [expr {$y + 8.9}]

    # cascode: mid columns down to the mid bar, tail columns up to the tail bar
    set cy [expr {$y + $cascode_y}]
    for {set column 0} {$column <= 10} {incr column} {
        set cx [expr {$x + $device_x - 4.4 + 0.88 * $column}]
        if {$column % 2 == 0} {
            rect metal2 [expr {$cx - 0.1}] [expr {$y + 8.8}] [expr {$cx + 0.1}] [expr {$cy - 1.9}]
        } else {
            rect metal2 [expr {$cx - 0.1}] [expr {$cy + 1.9}] [expr {$cx + 0.1}] [expr {$y + 14.6}]
        }
    }
    rect metal2 [expr {$x + 2.88}] [expr {$y + 14.5}] [expr {$x + 10.32}] [expr {$y + 15.0}]

    # gates out to the left edge of the site
    rect metal1 [expr {$x + 0.2}] [expr {$sy + 3.14}] [expr {$x + 3.5}] [expr {$sy + 3.30}]
    rect metal1 [expr {$x + 0.2}] [expr {$cy + 2.14}] [expr {$x + 2.3}] [expr {$cy + 2.30}]
    foreach gate_y [list [expr {$sy + 3.22}] [expr {$cy + 2.22}]] {
        rect metal1 [expr {$x + 0.2}] [expr {$gate_y - 0.4}] [expr {$x + 1.0}] [expr {$gate_y + 0.4}]
    }

    if {$tied} {
        # dummy: gates and tail to AVSS
        rect metal1 [expr {$x + 0.2}] [expr {$y + 0.25}] [expr {$x + 0.6}] [expr {$cy + 2.62}]
        rect metal2 [expr {$x + 10.0}] [expr {$y + 14.5}] [expr {$x + 11.9}] [expr {$y + 15.0}]
        rect metal2 [expr {$x + 11.5}] [expr {$y + 0.1}] [expr {$x + 11.9}] [expr {$y + 15.0}]
        return
    }
    foreach gate_y [list [expr {$sy + 3.22}] [expr {$cy + 2.22}]] {
        set y1 [expr {$gate_y - 0.25}]
        set y2 [expr {$gate_y + 0.25}]
        rect metal2 [expr {$x + 0.2}] [expr {$gate_y - 0.4}] [expr {$x + 1.0}] [expr {$gate_y + 0.4}]
        rect metal3 [expr {$x + 0.2}] [expr {$gate_y - 0.4}] [expr {$x + 1.0}] [expr {$gate_y + 0.4}]
        rect via1 [expr {$x + 0.35}] $y1 [expr {$x + 0.85}] $y2
        rect via2 [expr {$x + 0.35}] $y1 [expr {$x + 0.85}] $y2
        rect via3 [expr {$x + 0.35}] $y1 [expr {$x + 0.85}] $y2
    }
}

# SITES
# Grid rows and columns run from -1 to 8; the outer ring and the spare are tied off.
for {set row -1} {$row <= $size} {incr row} {
    for {set col -1} {$col <= $size} {incr col} {
        set x [expr {($col + 1) * $pitch_x}]
        set y [expr {($row + 1) * $pitch_y}]
        set active [info exists site_bit($row,$col)]
        site $x $y [expr {!$active}]
    }
}

# VBN AND VCAS
# One Metal4 line a grid row at each gate level, from a Metal3 spine on the west
# side (VBN) or the east side (VCAS).
set west -2.0
set east [expr {$width + 1.5}]
set top [expr {($size + 1) * $pitch_y}]
rect metal3 $west $bottom [expr {$west + 0.5}] $top
rect metal3 $east $bottom [expr {$east + 0.5}] $top
for {set row 0} {$row < $size} {incr row} {
    set y [expr {($row + 1) * $pitch_y}]
    set vbn_y [expr {$y + $source_y + 3.22}]
    set vcas_y [expr {$y + $cascode_y + 2.22}]
    rect metal4 $west [expr {$vbn_y - 0.25}] [expr {($size + 1) * $pitch_x}] [expr {$vbn_y + 0.25}]
    rect via3 $west [expr {$vbn_y - 0.25}] [expr {$west + 0.5}] [expr {$vbn_y + 0.25}]
    rect metal4 [expr {$pitch_x}] [expr {$vcas_y - 0.25}] [expr {$east + 0.5}] [expr {$vcas_y + 0.25}]
    rect via3 $east [expr {$vcas_y - 0.25}] [expr {$east + 0.5}] [expr {$vcas_y + 0.25}]
}

# TAILS
# Each column carries its units' tails on Metal3 to the south edge, one track a
# grid row.
for {set row 0} {$row < $size} {incr row} {
    for {set col 0} {$col < $size} {incr col} {
        if {![info exists site_bit($row,$col)]} continue
        set x [expr {($col + 1) * $pitch_x + $track_x0 + $row * $track_pitch}]
        set y [expr {($row + 1) * $pitch_y}]
        rect metal3 $x $bottom [expr {$x + $track_width}] [expr {$y + 15.0}]
        rect via2 $x [expr {$y + 14.55}] [expr {$x + $track_width}] [expr {$y + 14.95}]
    }
}

# AVSS
# Metal5 along each grid row and TopMetal1 down each column, joined by a TopMetal1
# bus along the north edge. The whole array sinks 6.4 mA, so the straps are wide to
# hold the source rail within 0.5 mV.
for {set row -1} {$row <= $size} {incr row} {
    set y [expr {($row + 1) * $pitch_y}]
    rect metal5 0 [expr {$y + 0.1}] $width [expr {$y + 8.0}]
}
set bus_y [expr {$height + 1.0}]
for {set col -1} {$col <= $size} {incr col} {
    set x [expr {($col + 1) * $pitch_x + 1.0}]
    rect metal6 $x 0.1 [expr {$x + $strap_width}] $bus_y
    for {set row -1} {$row <= $size} {incr row} {
        set y [expr {($row + 1) * $pitch_y}]
        rect via5 [expr {$x + 0.5}] [expr {$y + 0.6}] [expr {$x + $strap_width - 0.5}] [expr {$y + 7.5}]
    }
}

# PORTS
port_label vbn metal3 $west $bottom [expr {$west + 0.5}] [expr {$bottom + 0.5}] 1
port_label vcas metal3 $east $bottom [expr {$east + 0.5}] [expr {$bottom + 0.5}] 2
port_label avss metal6 0 $bus_y $width [expr {$bus_y + 10.0}] 3
for {set row 0} {$row < $size} {incr row} {
    for {set col 0} {$col < $size} {incr col} {
        if {![info exists site_bit($row,$col)]} continue
        set bit $site_bit($row,$col)
        set x [expr {($col + 1) * $pitch_x + $track_x0 + $row * $track_pitch}]
        port_label tail$bit metal3 $x $bottom [expr {$x + $track_width}] [expr {$bottom + 0.5}] [expr {$bit + 4}]
    }
}

# OUTPUT
select top cell
writeall force
gds write unit_array.gds
quit -noprompt
