#!/usr/bin/env tclsh
# Plots the settled code samples of a whole-circuit run as transfer curves.
#
# Usage: plot_transfer.tcl RUN_FOLDER PNG. The folder is searched for samples.txt, as
# written by the dac_sweep testbench, and gnuplot draws current against code per range.

lassign $argv folder png
if {$folder eq "" || $png eq ""} {
    puts stderr "usage: plot_transfer.tcl RUN_FOLDER PNG"
    exit 1
}
set found [exec find $folder -name samples.txt]
if {[llength $found] != 1} {
    puts stderr "plot_transfer: expected one samples.txt under $folder, found [llength $found]"
    exit 1
}
set samples [lindex $found 0]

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
