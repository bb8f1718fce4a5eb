set size 8
set centre [expr {($size - 1) / 2.0}]
set spare {3 3}

# POINT-SYMMETRIC PAIRS
# Each pair holds two sites mirrored through the array centre, so a linear
# gradient in x or y cancels over every even-length code prefix.
set pairs {}
for {set row 0} {$row < $size / 2} {incr row} {
    for {set col 0} {$col < $size} {incr col} {
        set mirror [list [expr {$size - 1 - $row}] [expr {$size - 1 - $col}]]
        if {[list $row $col] eq $spare} {
            set lone $mirror
            continue
        }
        set radius [expr {($row - $centre) ** 2 + ($col - $centre) ** 2}]
        lappend pairs [list $radius [list $row $col] $mirror]
    }
}
set pairs [lsort -real -index 0 $pairs]

# INNER AND OUTER PAIRS ALTERNATE
# Taking pairs from both ends of the radius list in turn keeps a radial
# (quadratic) gradient from bowing the transfer curve.
set order {}
set low 0
set high [expr {[llength $pairs] - 1}]
while {$low <= $high} {
    lappend order [lindex $pairs $low]
    incr low
    if {$low <= $high} {
        lappend order [lindex $pairs $high]
        incr high -1
    }
}

# THERMOMETER BIT TO SITE
array set site_bit {}
set bit 0
set quadrant 0
foreach pair $order {
    lassign $pair radius first second
    # the first member of successive pairs walks round the four quadrants
    set row [lindex $first 0]
    set col [lindex $first 1]
    set side [expr {($row > $centre) * 2 + ($col > $centre)}]
    if {($side % 2) != ($quadrant % 2)} {
        lassign [list $second $first] first second
    }
    incr quadrant
    set site_bit([join $first ,]) $bit
    incr bit
    set site_bit([join $second ,]) $bit
    incr bit
}
set site_bit([join $lone ,]) $bit
