# Runs every tcltest file in its own tclsh and adds up their counts.
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set files [lsort [glob -directory $here *.test]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}
foreach path $files {
    set status [catch {exec tclsh $path 2>@1} output]
    puts $output
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $path] printed no tcltest summary"
        incr failed
        continue
    }
    incr passed $pass
    incr failed $fail
    if {$skip > 0} {
        puts "[file tail $path] skipped $skip tests"
        incr failed $skip
    }
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
