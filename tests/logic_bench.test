package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts logic_bench.tcl]

test figure-known {} {
    logic_bench::figure "tick table 100 judged, 0 failed\nfailures = 3\n" failures
} 3
test figure-zero {} {logic_bench::figure "unknown_outputs = 0" unknown_outputs} 0
test figure-missing {a bench that stops early prints no figure} -body {
    logic_bench::figure "FAIL tick table: samp2 is 1\n" failures
} -returnCodes error -match glob -result {*0 lines of failures*}
test figure-twice {} -body {
    logic_bench::figure "failures = 0\nfailures = 2\n" failures
} -returnCodes error -match glob -result {*2 lines of failures*}
test figure-garbled {} -body {
    logic_bench::figure "failures = x\n" failures
} -returnCodes error -match glob -result {*not a count*}
test figure-negative {} -body {
    logic_bench::figure "failures = -1\n" failures
} -returnCodes error -match glob -result {*not a count*}
test figure-other-name {a line of another figure is not taken} -body {
    logic_bench::figure "my_failures = 0\n" failures
} -returnCodes error -match glob -result {*0 lines of failures*}

test bench-unknown {} -body {
    logic_bench::run $root nokit_bench [makeDirectory unknown]
} -returnCodes error -match glob -result {no logic bench called nokit_bench}

# the bench must stop on a pattern table it cannot read
set garbled [makeFile "1 sharp_vertical 200 20 200 20\n" garbled_patterns]
set short [makeFile "1 sharp_vertical 200 20 200 20 1\n" short_patterns]
test bench-patterns-garbled {} -body {
    logic_bench::run $root sequencer_bench [makeDirectory garbled] [list patterns $garbled]
} -returnCodes error -match glob -result {vvp stopped*}
test bench-patterns-short {a table with one pattern of twelve} -body {
    logic_bench::run $root sequencer_bench [makeDirectory short] [list patterns $short]
} -returnCodes error -match glob -result {vvp stopped*}
test bench-patterns-missing {} -body {
    logic_bench::run $root sequencer_bench [makeDirectory missing] \
        [list patterns [file join [temporaryDirectory] no_such_patterns]]
} -returnCodes error -match glob -result {vvp stopped*}

cleanupTests
