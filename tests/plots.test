package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts plots.tcl]
set cases [file join $root tests cases plots]

proc rounded {points} {
    lmap point $points {lmap number $point {format %.2f $number}}
}

test stored-by-corner {each run lands under its own corner, error in nA} {
    set points [plots::stored_points $cases]
    list [rounded [dict get $points tt]] [rounded [dict get $points ff_hot]]
} {{{10.00 1.50} {60.00 0.50} {350.00 -3.00}} {{350.00 3.00}}}

test stored-sorted {points come out in order of input whatever the folder order} {
    lmap point [dict get [plots::stored_points $cases] tt] {format %.1f [lindex $point 0]}
} {10.0 60.0 350.0}

test stored-missing-bench {} -body {
    plots::stored_points [file join $cases nothing]
} -returnCodes error -match glob -result {no runs of memory_error*}

test corner-from-folder {} {
    list [plots::run_corner runs/ss_cold_iin_2.5e-08] [plots::run_corner runs/tt_iin_1e-08]
} {ss_cold tt}

test corner-garbled {a folder without the input in its name names no corner} -body {
    plots::run_corner runs/ss_cold_pattern_2
} -returnCodes error -match glob -result {*no corner and input*}

cleanupTests
