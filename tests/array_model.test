package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts array_model.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] array-model-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc flat {rows columns value} {
    lrepeat $rows [lrepeat $columns $value]
}

proc plant {grid r c value} {
    lset grid $r $c $value
    return $grid
}

proc write_case {name text} {
    makeFile $text $name
}

# light on an 18x18 grid (the ring included) and 16x16 edge bits
set light [flat 18 18 300e-9]
set clear [flat 16 16 0]

# a 50 nA step between grid columns 8 and 9: pixels of columns 7 and 8 straddle it
set stepped $light
for {set r 0} {$r < 18} {incr r} {
    for {set c 9} {$c < 18} {incr c} {
        lset stepped $r $c 350e-9
    }
}

# counting
test count-flat {a flat array has no spurious edge} {
    array_model::count_spurious $light $clear
} {0 0}
test count-planted {one set bit in a flat array} {
    array_model::count_spurious $light [plant $clear 7 9 1]
} {1 0}
test count-real-edge {pixels that straddle a real edge are left out, set or not} {
    set edges $clear
    for {set r 0} {$r < 16} {incr r} {
        lset edges $r 7 1
        lset edges $r 8 1
    }
    list [array_model::count_spurious $stepped $edges] \
        [array_model::count_spurious $stepped [plant $edges 3 2 1]]
} {{0 32} {1 32}}
test count-step-size {40 nA is a real edge, 39 nA is not} {
    set small [plant $light 5 5 339e-9]
    set large [plant $light 5 5 340e-9]
    set edges [plant $clear 3 3 1]
    list [array_model::count_spurious $small $edges] [array_model::count_spurious $large $edges]
} {{1 0} {0 4}}
test count-border {border pixels count, and a ring pixel reaches only its own diagonal neighbour} {
    set edges [plant [plant [plant $clear 0 0 1] 15 15 1] 0 15 1]
    set dark [plant $light 0 0 250e-9]
    list [array_model::count_spurious $light $edges] [array_model::count_spurious $dark $edges]
} {{3 0} {2 1}}
test count-far-ring {the far corner of the ring sits under pixel (15, 15)} {
    array_model::count_spurious [plant $light 17 17 250e-9] [plant $clear 15 15 1]
} {0 1}
test count-bad-bit {} -body {
    array_model::count_spurious $light [plant $clear 2 2 x]
} -returnCodes error -match glob -result {edge bit of pixel (2, 2)*}
test count-short-grid {the ring must be there} -body {
    array_model::count_spurious [flat 16 16 300e-9] $clear
} -returnCodes error -match glob -result {light grid has 16 rows*}

# spread
test spread-known {mean and sample sigma} {
    lassign [array_model::spread {1e-9 2e-9 3e-9 4e-9 5e-9}] mean sigma
    format "%.4f %.4f" [expr {$mean * 1e9}] [expr {$sigma * 1e9}]
} {3.0000 1.5811}
test spread-sign {errors below the input keep their sign} {
    lassign [array_model::spread [array_model::errors {297e-9 298e-9 299e-9} 300e-9]] mean sigma
    format "%.4f %.4f" [expr {$mean * 1e9}] [expr {$sigma * 1e9}]
} {-2.0000 1.0000}
test spread-scale {doubled deviations double the sigma, not the mean} {
    lassign [array_model::spread {9e-9 11e-9}] mean1 sigma1
    lassign [array_model::spread {8e-9 12e-9}] mean2 sigma2
    format "%.4f %.4f" [expr {$mean2 / $mean1}] [expr {$sigma2 / $sigma1}]
} {1.0000 2.0000}
test spread-one {} -body {
    array_model::spread {1e-9}
} -returnCodes error -match glob -result {*at least two values*}
test spread-garbled {} -body {
    array_model::spread {1e-9 abc}
} -returnCodes error -match glob -result {not a number: abc}

test gaussian-draws {seeded draws have the asked mean and sigma} {
    expr {srand(12345)}
    set values {}
    for {set i 0} {$i < 4000} {incr i} {
        lappend values [array_model::gaussian 300e-9 5e-9]
    }
    lassign [array_model::spread $values] mean sigma
    list [expr {abs($mean - 300e-9) < 0.25e-9}] [expr {abs($sigma - 5e-9) < 0.25e-9}]
} {1 1}

# deck log
test log-known {every instance read in order} {
    set values [figures::read_values [write_case deck.log "trip_1 = 3.1E-08\nnoise\ntrip_2 = 3.3E-08\n"]]
    array_model::series $values trip 2
} {3.1E-08 3.3E-08}
test log-missing-instance {} -body {
    set values [figures::read_values [write_case deck.log "stored_1 = 3.0E-07\n"]]
    array_model::series $values stored 2
} -returnCodes error -match glob -result {the deck printed no stored_2}
test log-no-resolution {} -body {
    array_model::figure [figures::read_values [write_case deck.log "trip_1 = 3.1E-08\n"]] resolution
} -returnCodes error -match glob -result {the deck printed no resolution}
test log-garbled {} -body {
    figures::read_values [write_case deck.log "stored_1 = 3.0E-07x\n"]
} -returnCodes error -match glob -result {value of stored_1 is not a number*}
test log-missing {} -body {
    figures::read_values [file join $scratch no_such.log]
} -returnCodes error -match glob -result {no log at*}

test log-gmin-handed-over {a failed gmin step that another method finishes is no failure} {
    array_model::check_log [write_case deck.log "Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n"]
} {}
test log-measure-error {} -body {
    array_model::check_log [write_case deck.log "Error: measure  stored1  avg(TRIG) : out of interval\n"]
} -returnCodes error -match glob -result {ngspice reported: Error: measure*}
test log-op-failed {} -body {
    array_model::check_log [write_case deck.log "Warning: source stepping failed\n"]
} -returnCodes error -match glob -result {ngspice reported*}

# header and independence
test header-sampled {} {
    array_model::check_header [write_case header.spice ".param MC_MM_SWITCH=1\n.option seed=2\n"] 1
} 1
test header-mismatch-off {} -body {
    array_model::check_header [write_case header.spice ".param MC_MM_SWITCH=0\n"] 1
} -returnCodes error -match glob -result {*mismatch is off}
test header-no-switch {} -body {
    array_model::check_header [write_case header.spice ".temp 27\n"] 0
} -returnCodes error -match glob -result {the header sets no MC_MM_SWITCH}
test independent-shared {equal figures mean one shared draw} -body {
    array_model::check_independent trip [lrepeat 16 3.4e-8]
} -returnCodes error -match glob -result {*do not draw independently}
test independent-spread {} {
    array_model::check_independent trip {3.3e-8 3.5e-8 3.4e-8}
} {}

test bounds-inside {} {
    array_model::check_bounds {34e-9 36e-9} 0.25e-9
} {}
test bounds-low {} -body {
    array_model::check_bounds {34e-9 0.125e-9} 0.25e-9
} -returnCodes error -match glob -result {trip_2 = * ran into a bound*}
test bounds-high {} -body {
    array_model::check_bounds {63.875e-9 34e-9} 0.25e-9
} -returnCodes error -match glob -result {trip_1 = * ran into a bound*}

# edge bits
test edges-known {} {
    set rows [lrepeat 15 0000000000000000]
    lappend rows 0000000000000001
    lindex [array_model::read_edges [write_case edges.txt [join $rows \n]] 16] 15 15
} 1
test edges-garbled {} -body {
    array_model::read_edges [write_case edges.txt [join [lrepeat 16 00000000x0000000] \n]] 16
} -returnCodes error -match glob -result {garbled row*}
test edges-short {} -body {
    array_model::read_edges [write_case edges.txt [join [lrepeat 15 0000000000000000] \n]] 16
} -returnCodes error -match glob -result {*15 rows of edge bits, not 16}
test edges-missing {} -body {
    array_model::read_edges [file join $scratch no_edges.txt] 16
} -returnCodes error -match glob -result {no edge bits at*}

# the array testbench on made-up parameters: trips of 30 nA, no memory offset
proc run_array {light offsets} {
    set directory [makeDirectory array]
    set parameters [file join $directory parameters.txt]
    array_model::write_parameters $parameters $light $offsets [flat 16 16 30e-9]
    array_model::read_edges [array_model::run_array $::root $directory $parameters] 16
}

test array-flat {a flat array sets no edge} {
    array_model::count_spurious $light [run_array $light [flat 16 16 0.0]]
} {0 0}
test array-offset {a memory that stores 40 nA short sets its own edge and no other} {
    set edges [run_array $light [plant [flat 16 16 0.0] 3 11 -40e-9]]
    list [lindex $edges 3 11] [array_model::count_spurious $light $edges]
} {1 {1 0}}
test array-step {a 50 nA vertical step sets exactly the pixels that straddle it} {
    set edges [run_array $stepped [flat 16 16 0.0]]
    set columns {}
    foreach c {6 7 8 9} {
        set ones 0
        foreach line $edges {
            incr ones [lindex $line $c]
        }
        lappend columns $ones
    }
    list $columns [array_model::count_spurious $stepped $edges]
} {{0 16 16 0} {0 32}}
test array-ring {two bright ring pixels set the edge of the one pixel whose corners they are} {
    # a lone bright corner passes only three compares, so two ring pixels share pixel (0, 0)
    set bright [plant [plant $light 0 0 360e-9] 2 0 360e-9]
    set edges [run_array $bright [flat 16 16 0.0]]
    set ones 0
    foreach line $edges {
        incr ones [llength [lsearch -all $line 1]]
    }
    list [lindex $edges 0 0] $ones
} {1 1}

cleanupTests
file delete -force $scratch
