#!/usr/bin/env tclsh
# Plots the settled code samples of a whole-circuit run as transfer curves.
#
# Usage: plot_transfer.tcl SAMPLES PNG, where SAMPLES holds 'range code current' lines
# as the dac_sweep testbench writes them; gnuplot draws current against code per range.

lassign $argv samples png
if {$samples eq "" || $png eq ""} {
    puts stderr "usage: plot_transfer.tcl SAMPLES PNG"
    exit 1
}
if {![file readable $samples]} {
    puts stderr "plot_transfer: $samples is missing"
    exit 1
}

set data [file rootname $png].dat
set stream [open $samples r]
set out [open $data w]
foreach range {low high} {
    seek $stream 0
    puts $out "# $range"
    foreach line [split [read $stream] \n] {
        if {[lindex $line 0] eq $range} {
            puts $out "[lindex $line 1] [expr {[lindex $line 2] * 1e3}]"
        }
    }
    puts $out "\n"
}
close $stream
close $out

set script [join [list \
    "set terminal pngcairo size 640,420 font 'sans,10'" \
    "set output '$png'" \
    "set xlabel 'code'" \
    "set ylabel 'LED current (mA)'" \
    "set grid" \
    "set key top left" \
    "plot '$data' index 0 with linespoints pt 7 ps 0.4 title '1.6 mA range', \\" \
    "     '$data' index 1 with linespoints pt 7 ps 0.4 title '6.4 mA range'"] \n]
exec gnuplot << $script
file delete $data
puts "wrote $png"
