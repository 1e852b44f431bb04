package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts figures.tcl]

proc write_log {text} {
    set path [makeFile $text figures_case.log]
    return $path
}

test ratio-low-current {1 nA floor below 50 nA} {
    format %.3f [figures::error_ratio 10.5e-9 10e-9]
} 0.500
test ratio-sign {an error below the input counts the same} {
    format %.3f [figures::error_ratio 9.5e-9 10e-9]
} 0.500
test ratio-high-current {2% of the input above 50 nA} {
    format %.3f [figures::error_ratio 357e-9 350e-9]
} 1.000
test ratio-factor-two {a doubled current is ten limits out} {
    format %.1f [figures::error_ratio 20e-9 10e-9]
} 10.0
test ratio-bad-input {no ratio for a zero input} -body {
    figures::error_ratio 1e-9 0
} -returnCodes error -match glob -result {input current must be positive*}

test bit-high {} {figures::logic_bit 1.7 1.8} 1
test bit-low {} {figures::logic_bit 0.1 1.8} 0
test bit-undecided {a mid-rail level is no bit} -body {
    figures::logic_bit 0.9 1.8
} -returnCodes error -match glob -result {*neither 0 nor 1*}

test wrong-one {} {figures::wrong_bits {1 0 1} {1 1 1}} 1
test wrong-swapped {both orders of a swap count} {
    list [figures::wrong_bits {0 1} {1 0}] [figures::wrong_bits {1 0} {0 1}]
} {2 2}
test wrong-length {} -body {
    figures::wrong_bits {1 0} {1}
} -returnCodes error -match glob -result {2 bits against 1*}
test wrong-expected {} -body {
    figures::wrong_bits {1} {2}
} -returnCodes error -match glob -result {*not 0 or 1*}

test worst-orders {the largest wins in either order} {
    list [figures::worst {settle_a 0.2 settle_b 0.7 other 9} settle_] \
        [figures::worst {settle_b 0.7 settle_a 0.2} settle_]
} {0.7 0.7}

test read-known {echo lines are read and meas lines are passed over} {
    set values [figures::read_values [file join $root tests cases memory_error.log]]
    list [dict get $values stored] [dict exists $values i_stored]
} {1.0699e-08 0}
test read-missing {} -body {
    figures::read_values [file join $root tests cases no_such.log]
} -returnCodes error -match glob -result {no log at*}
test read-garbled {} -body {
    figures::read_values [write_log "stored = 1.0e-8x\n"]
} -returnCodes error -match glob -result {value of stored is not a number*}

test memory-error-case {the typed case of 10.699 nA for 10 nA} {
    set values [figures::read_values [file join $root tests cases memory_error.log]]
    lassign [figures::memory_error $values] name ratio
    list $name [format %.3f $ratio]
} {error_ratio 0.699}
test memory-error-missing {} -body {
    figures::memory_error [dict create iin 1e-8]
} -returnCodes error -match glob -result {the bench printed no stored}

test edge-bits-two {one right and one wrong frame} {
    figures::edge_bits {supply 1.8 edge_latched_v_1 1.79 edge_expected_1 1 edge_latched_v_2 1.75 edge_expected_2 0}
} {wrong_bits 1}
test edge-bits-none {} -body {
    figures::edge_bits {supply 1.8}
} -returnCodes error -match glob -result {*edge_latched_v_1*}

# a frame whose steps hold corner A exactly, with x at 0.9 to 1.0 V in every compare
proc frame_values {} {
    set values [dict create supply 1.8 edge_latched_v_1 1.79 edge_expected_1 1 \
        corner_na_nw 200 corner_na_ne 20 corner_na_sw 200 corner_na_se 20]
    set step 0
    foreach mask $::patterns::masks {
        incr step
        dict set values stored_na_$step [dict get $values corner_na_[lindex $mask 0]]
        dict set values x_low_v_$step 0.9
        dict set values x_high_v_$step 1.0
    }
    return $values
}
test frames-exact {no stored error when every step holds its corner A} {
    dict get [figures::frames [frame_values]] stored_error_na
} 0.0
test frames-corner-a {step 5 reads NW (200 nA), not NE, so 198 nA is 2 nA low} {
    set values [frame_values]
    dict set values stored_na_5 198
    dict get [figures::frames $values] stored_error_na
} -2
test frames-worst-orders {the larger error wins whichever step holds it} {
    set first [frame_values]
    dict set first stored_na_1 201.5
    dict set first stored_na_3 19.0
    set second [frame_values]
    dict set second stored_na_1 199.0
    dict set second stored_na_3 21.5
    list [dict get [figures::frames $first] stored_error_na] [dict get [figures::frames $second] stored_error_na]
} {1.5 1.5}
test frames-ratio-exact {} {
    dict get [figures::frames [frame_values]] stored_error_ratio
} 0.0
test frames-ratio {198 nA held for 200 nA is half the 4 nA limit} {
    set values [frame_values]
    dict set values stored_na_5 198
    format %.3f [dict get [figures::frames $values] stored_error_ratio]
} 0.500
test frames-ratio-orders {1.5 nA at 20 nA outweighs 3 nA at 200 nA, whichever step holds it} {
    set first [frame_values]
    dict set first stored_na_1 203.0
    dict set first stored_na_3 21.5
    set second [frame_values]
    dict set second stored_na_1 201.5
    dict set second stored_na_3 23.0
    set a [figures::frames $first]
    set b [figures::frames $second]
    list [format %.2f [dict get $a stored_error_ratio]] [dict get $a stored_error_na] \
        [format %.2f [dict get $b stored_error_ratio]] [dict get $b stored_error_na]
} {1.50 3.0 3.00 3.0}
test frames-x-range {lowest and highest x over the twelve compares} {
    set values [frame_values]
    dict set values x_low_v_4 0.62
    dict set values x_high_v_9 1.31
    set figures [figures::frames $values]
    list [dict get $figures x_compare_low_v] [dict get $figures x_compare_high_v] [dict get $figures wrong_bits]
} {0.62 1.31 0}
test frames-step-missing {} -body {
    set values [frame_values]
    dict unset values stored_na_12
    figures::frames $values
} -returnCodes error -match glob -result {the bench printed no stored_na_12}
test frames-2mhz {only the edge bits} {
    figures::frames_2mhz {supply 1.8 edge_latched_v_1 0.01 edge_expected_1 0}
} {wrong_bits 0}

test loop-smaller-side {the smaller margin stands, in either order} {
    list [figures::comparator_loop {phase_margin_deg_source 82.5 phase_margin_deg_sink 47.0}] \
        [figures::comparator_loop {phase_margin_deg_source 47.0 phase_margin_deg_sink 82.5}]
} {{phase_margin_deg 47.0} {phase_margin_deg 47.0}}
test loop-one-side {} -body {
    figures::comparator_loop {phase_margin_deg_source 82.5}
} -returnCodes error -match glob -result {the bench printed no phase_margin_deg_sink}

test wakeup-second {the first sample misses, the second meets} {
    figures::wakeup {iin 1e-8 stored_1 12.5e-9 sample_end_us_1 1.45 stored_2 10.4e-9 sample_end_us_2 2.45}
} {wake_us 2.45}
test wakeup-first {} {
    figures::wakeup {iin 3.5e-7 stored_1 351e-9 sample_end_us_1 1.45}
} {wake_us 1.45}
test wakeup-never {} -body {
    figures::wakeup {iin 1e-8 stored_1 5e-9 sample_end_us_1 1.45}
} -returnCodes error -match glob -result {no sample met*}

test cli-garbled {the command fails on a garbled log} {
    set path [write_log "stored = nan-ish\niin = 1e-8\n"]
    catch {exec tclsh [file join $root scripts figures.tcl] memory_error $path} message
    string match *figures:* $message
} 1
test cli-known {the command prints the figure} {
    exec tclsh [file join $root scripts figures.tcl] memory_error [file join $root tests cases memory_error.log]
} {error_ratio = 0.699}

cleanupTests
