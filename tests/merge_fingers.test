package require tcltest 2
namespace import ::tcltest::*

set script [file join [file dirname [file normalize [info script]]] .. scripts merge_fingers.tcl]
source $script

set cases [file join [file dirname [file normalize [info script]]] cases]
set scratch [makeDirectory merge_fingers_scratch]

proc devices {text} {
    return [lsearch -all -inline -regexp [split $text \n] {^X\S* \S+ \S+ \S+ \S+ sg13_}]
}

proc merged {name} {
    return [merge_fingers::merge [file join $::cases $name]]
}

# FOUR FINGERS
test four-1 {four fingers of 6 um become one device of 24 um with ng=4} -body {
    lassign [merged merge_four_fingers.spice] text fingers count
    list $fingers $count [devices $text]
} -result {4 1 {{X0 mid vbn avss avss sg13_hv_nmos ad=1.5p pd=6u as=6p ps=24u w=24u l=1.2u pre_layout=0 ng=4}}}

# The turned fingers bring their source side to the merged drain: 0.5 + 0.25 + 0.5 + 0.25.
test four-2 {drain and source areas of turned fingers are exchanged before summing} -body {
    lassign [merged merge_four_fingers.spice] text
    regexp -inline {ad=\S+ pd=\S+ as=\S+ ps=\S+} [lindex [devices $text] 0]
} -result {{ad=1.5p pd=6u as=6p ps=24u}}

test four-3 {fingers that already carry ng add their counts} -body {
    set path [file join $scratch counted.spice]
    set stream [open $path w]
    puts $stream ".subckt unit vcas avss tail\nX0 tail vcas mid avss sg13_hv_nmos w=8u l=0.5u ng=2"
    puts $stream "X1 tail vcas mid avss sg13_hv_nmos w=4u l=0.5u\n.ends unit"
    close $stream
    devices [lindex [merge_fingers::merge $path] 0]
} -result {{X0 tail vcas mid avss sg13_hv_nmos w=12u l=0.5u ng=3}}

# DEVICES KEPT APART
test apart-2 {fingers of 4 um and 6 um stay apart} -body {
    set path [file join $scratch widths.spice]
    set stream [open $path w]
    puts $stream ".subckt unit vcas avss tail\nX0 tail vcas mid avss sg13_hv_nmos w=4u l=0.5u"
    puts $stream "X1 tail vcas mid avss sg13_hv_nmos w=6u l=0.5u\n.ends unit"
    close $stream
    devices [lindex [merge_fingers::merge $path] 0]
} -result {{X0 tail vcas mid avss sg13_hv_nmos w=4u l=0.5u ng=1} {X1 tail vcas mid avss sg13_hv_nmos w=6u l=0.5u ng=1}}

test apart-1 {fingers that differ in the gate, the length or the bulk stay apart} -body {
    lassign [merged merge_one_net_apart.spice] text fingers count
    list $fingers $count [devices $text]
} -result {7 5 {{X0 mid vbn avss avss sg13_hv_nmos w=12u l=1.2u ng=2} {X1 mid vcas avss avss sg13_hv_nmos w=12u l=1.2u ng=2} {X4 tail vcas mid avss sg13_hv_nmos w=4u l=0.5u ng=1} {X5 tail vcas mid avss sg13_hv_nmos w=4u l=1.2u ng=1} {X6 tail vcas mid tail sg13_hv_nmos w=4u l=0.5u ng=1}}}

# OTHER LINES KEPT
test kept-1 {capacitors, resistors and other instances are kept as written and in order} -body {
    lassign [merged merge_four_fingers.spice] text fingers count capacitors
    list $capacitors [lsearch -all -inline -regexp [split $text \n] {^[CRX](w|0 |probe)}]
} -result {2 {{X0 mid vbn avss avss sg13_hv_nmos ad=1.5p pd=6u as=6p ps=24u w=24u l=1.2u pre_layout=0 ng=4} {Cw0 avss mid 1.2e-14} {R0 tail mid 100} {Xprobe tail mid probe_cell} {Cw1 mid vbn 3e-16}}}

test kept-2 {the subcircuit lines and the title comment are kept} -body {
    lassign [merged merge_four_fingers.spice] text
    set lines [split [string trim $text] \n]
    list [lindex $lines 0] [lindex $lines 2] [lindex $lines end]
} -result {{* four fingers of one source device, alternate ones turned round} {.subckt unit vbn avss tail} {.ends unit}}

test kept-3 {the merged netlist says which script wrote it} -body {
    lassign [merged merge_four_fingers.spice] text
    lindex [split $text \n] 1
} -result {* Parallel fingers merged by scripts/merge_fingers.tcl}

# BAD INPUT
test bad-1 {a missing netlist fails} -body {
    merged merge_no_such_file.spice
} -returnCodes error -match glob -result {netlist *merge_no_such_file.spice is missing or unreadable}

test bad-2 {a file that is no netlist fails at its first line} -body {
    merged merge_garbled.spice
} -returnCodes error -match glob -result {*merge_garbled.spice line 1 is no SPICE line: %!PS-Adobe-3.0}

test bad-3 {a netlist cut off before .ends fails} -body {
    merged merge_truncated.spice
} -returnCodes error -match glob -result {*merge_truncated.spice holds no complete .subckt ... .ends}

test bad-4 {a finger with three nodes fails naming its line} -body {
    merged merge_three_nodes.spice
} -returnCodes error -match glob -result {*merge_three_nodes.spice line 4 has 3 nodes where sg13_hv_nmos has 4: X1 tail vcas mid sg13_hv_nmos w=4u l=0.5u}

test bad-5 {a finger whose width is no number fails naming its line} -body {
    merged merge_bad_width.spice
} -returnCodes error -match glob -result {*merge_bad_width.spice line 4 has w=four, which is no number: X1 tail vcas mid avss sg13_hv_nmos w=four l=0.5u}

test bad-6 {an empty file fails} -body {
    set path [file join $scratch empty.spice]
    close [open $path w]
    merge_fingers::merge $path
} -returnCodes error -match glob -result {*empty.spice holds no complete .subckt ... .ends}

# COMMAND LINE
test command-1 {the command writes the merged netlist and reports its counts} -body {
    set output [file join $scratch four.spice]
    file delete $output
    set report [exec tclsh $script [file join $cases merge_four_fingers.spice] $output]
    set stream [open $output r]
    set text [read $stream]
    close $stream
    list $report [llength [devices $text]]
} -result [list "[file join $scratch four.spice]: 4 fingers merged into 1 devices, 2 capacitors kept" 1]

test command-2 {a failed run exits 1 and leaves no netlist behind} -body {
    set output [file join $scratch bad.spice]
    file delete $output
    set status [catch {exec tclsh $script [file join $cases merge_bad_width.spice] $output} message]
    list $status [file exists $output] [file exists $output.partial] [string match {merge_fingers: *line 4*} $message]
} -result {1 0 0 1}

cleanupTests
