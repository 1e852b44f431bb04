# runs every tcltest file under tests/ and closes with one summary line
set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
foreach file [lsort [glob -directory $here *.test]] {
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "[file tail $file]: no tcltest summary, counted as one failure"
        incr failed
        continue
    }
    if {$total == 0} {
        puts "[file tail $file]: ran no test, counted as one failure"
        incr failed
        continue
    }
    incr passed $pass
    incr failed [expr {$fail + $skip}]
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
