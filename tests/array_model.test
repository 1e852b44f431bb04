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

# a word of the 15 pixel lines with corner sel1 sel0 and every other line low
proc word {corner {rest 00000000000}} {
    set select [dict get {nw 1010 ne 0110 sw 1001 se 0101} $corner]
    return $select$rest
}

# a logic bench's ticks: steps given as lists of words
proc tick_text {steps} {
    set text "VCD info: dumping is off\n"
    set step 0
    foreach words $steps {
        set tick 0
        foreach word $words {
            append text "tick $step $tick $word\n"
            incr tick
        }
        incr step
    }
    return $text
}

# a frame whose steps 6 and 7 go from one corner to another, every other step from NW to NW
proc frame {six seven} {
    set steps {}
    for {set step 0} {$step <= 12} {incr step} {
        switch $step {
            6 {lassign $six a b}
            7 {lassign $seven a b}
            default {set a nw; set b nw}
        }
        lappend steps [list [word $a] [word $a] [word $b] [word $b]]
    }
    array_model::read_phases [tick_text $steps]
}

set table [array_model::run_phases $root [makeDirectory phases]]

# phase lines
test phases-sequencer {the sequencer's frame: reset step and twelve steps of 40 ticks} {
    list [lsort -integer [dict keys $table]] [llength [dict get $table 0]] [llength [dict get $table 12]]
} {{0 1 2 3 4 5 6 7 8 9 10 11 12} 40 40}
test phases-measured-steps {sel1 rises from NE to NW in step 6 and falls from SW to SE in step 7} {
    list [array_model::corners $table 6] [array_model::direction $table 6] \
        [array_model::corners $table 7] [array_model::direction $table 7]
} {{ne nw} rising {sw se} falling}
test phases-other-steps {sel1 falls in step 5, holds in step 1 and rises in step 11} {
    lmap step {5 1 11} {array_model::direction $table $step}
} {falling steady rising}
test phases-known {ticks of a printed frame, other lines skipped} {
    set parsed [array_model::read_phases [tick_text [list [list [word nw] [word nw]] [list [word ne] [word se]]]]]
    list [dict get $parsed 1] [array_model::corners $parsed 1] [array_model::direction $parsed 1]
} {{011000000000000 010100000000000} {ne se} steady}
test phases-garbled {} -body {
    array_model::read_phases "tick 0 0 1010x0000000000\n"
} -returnCodes error -match glob -result {garbled tick line*}
test phases-short-word {} -body {
    array_model::read_phases "tick 0 0 10100000000000\n"
} -returnCodes error -match glob -result {garbled tick line*}
test phases-order {} -body {
    array_model::read_phases "tick 0 0 [word nw]\ntick 0 2 [word nw]\n"
} -returnCodes error -match glob -result {step 0: tick 2 follows tick 0}
test phases-length {every step as long as the reset step} -body {
    array_model::read_phases [tick_text [list [list [word nw] [word nw]] [list [word nw]]]]
} -returnCodes error -match glob -result {step 1 has 1 ticks, the reset step 2}
test phases-empty {} -body {
    array_model::read_phases "phase_lines: no frame_done within 20 us\n"
} -returnCodes error -match glob -result {*no reset step}
test phases-select-lines {} -body {
    array_model::corner 111000000000000
} -returnCodes error -match glob -result {select lines are not complementary*}

# corner currents
test currents-known {corner B of step 6 takes the rising difference, of step 7 the falling one} {
    set currents [array_model::corner_currents $table 300e-9 {rising 12e-9 falling -3e-9}]
    lmap corner {nw ne sw se} {format %.1f [expr {[dict get $currents $corner] * 1e9}]}
} {312.0 300.0 300.0 297.0}
test currents-swapped-differences {the other order of the same differences} {
    set currents [array_model::corner_currents $table 300e-9 {rising -3e-9 falling 12e-9}]
    lmap corner {nw ne sw se} {format %.1f [expr {[dict get $currents $corner] * 1e9}]}
} {297.0 300.0 300.0 312.0}
test currents-swapped-steps {a frame whose steps 6 and 7 have the other edges} -body {
    array_model::corner_currents [frame {nw ne} {se sw}] 300e-9 {rising 1e-9 falling 2e-9}
} -returnCodes error -match glob -result {sel1 is not rising in step 6}
test currents-shared-corner {} -body {
    array_model::corner_currents [frame {ne nw} {nw se}] 300e-9 {rising 1e-9 falling 2e-9}
} -returnCodes error -match glob -result {steps 6 and 7 share corner nw}
test currents-steady {} -body {
    array_model::corner_currents [frame {ne nw} {sw nw}] 300e-9 {rising 1e-9 falling 2e-9}
} -returnCodes error -match glob -result {sel1 is not falling in step 7}

# splice and sources
test splice-steps {the reset step, then steps 5, 6 and 7} {
    set words [array_model::splice $table]
    list [llength $words] [array_model::step_start $table 6] [array_model::step_start $table 7] \
        [lmap position {39 40 79 80 119 120 159} {array_model::corner [lindex $words $position]}]
} {160 80 120 {nw nw ne ne nw sw se}}
test splice-joint {a joint that skips steps must hold the select lines} -body {
    set array_model::lead_step 4
    array_model::splice $table
} -cleanup {
    set array_model::lead_step 5
} -returnCodes error -match glob -result {step 4 starts on se, step 0 ends on nw}
test step-times {held current 15 ns after samp2 opens at tick 18, count at tick 37} {
    lmap step {6 7} {
        dict map {name time} [array_model::step_times $table $step] {format %.4f [expr {$time * 1e6}]}
    }
} {{held_at 2.4650 count_after 2.9000 end 2.9250} {held_at 3.4650 count_after 3.9000 end 3.9250}}
test sources-known {a line changes at the start of its tick and ramps over 200 ps} {
    set words [list 000000000000000 100000000000000 100000000000000 000000000000001]
    set text [array_model::sources $words 1.8]
    list [lindex [split $text \n] 0] [lindex [split $text \n] 14]
} {{vsel1 sel1_in 0 pwl(0 0 2.5e-08 0 2.52e-08 1.8 7.5e-08 1.8 7.52e-08 0)} {vpd_b pd_b_in 0 pwl(0 0 7.5e-08 0 7.52e-08 1.8)}}
test sources-sequencer {samp2 opens at tick 18 of step 5, 1.45 us into the splice} {
    regexp -line {^vsamp2 samp2_in 0 pwl\(0 1.8 (\S+) 1.8 (\S+) 0 } [array_model::sources [array_model::splice $table] 1.8] -> start end
    list $start $end
} {1.45e-06 1.4502e-06}

# line loads
set edge_text [figures::read_text [file join $root benches array_edge.spice]]
test loads-edge {every line's buffer and row load, with LINE_in and LINE as ports} {
    set loads [array_model::line_loads $edge_text]
    set header [lindex [split $loads \n] 0]
    list [llength $header] [lrange $header 2 3] [lrange $header 17 18] [lrange $header end-1 end] \
        [llength [lsearch -all -regexp [split $loads \n] {^(xbuffer|cnear|rwire|cfar)_}]]
} {34 {sel1_in sel1_b_in} {sel1 sel1_b} {vbuf vss} 60}
test loads-missing-line {} -body {
    array_model::line_loads [regsub -all -line {^.*pd_b_near.*$} $edge_text ""]
} -returnCodes error -match glob -result {array_edge.spice has no pd_b* on its line buffers}
test loads-unknown-node {} -body {
    array_model::line_loads [string map {{cfar_pd pd vss} {cfar_pd pd other}} $edge_text]
} -returnCodes error -match glob -result {*unknown node other}

# ammeter
set flat_pixel {.subckt pixel photo x vddp vss
X12 xmemory_h xmemory_g vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
X124 xmemory_d1 xmemory_g vddp vddp sky130_fd_pr__pfet_01v8 ad=0.29 w=1 l=1
C1 x vss 1f
.ends}
set schematic_memory {.subckt memory x g d1 vddp vss
XM1 d1 g vddp vddp sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1
+ ps=2.58 m=1
XM2 x vcasp d1 vddp sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1
.ends}
test ammeter-flat {the storage pfet's source through vheld, in the extracted pixel} {
    lassign [array_model::add_ammeter $flat_pixel] text probe
    list $probe [lrange [split $text \n] 2 3]
} {vheld {{X124 xmemory_d1 xmemory_g held_source vddp sky130_fd_pr__pfet_01v8 ad=0.29 w=1 l=1} {vheld vddp held_source 0}}}
test ammeter-schematic {after the continuation lines, inside the memory} {
    lassign [array_model::add_ammeter $schematic_memory] text probe
    list $probe [lrange [split $text \n] 1 3]
} {xmemory.vheld {{XM1 d1 g held_source vddp sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1} {+ ps=2.58 m=1} {vheld vddp held_source 0}}}
test ammeter-none {} -body {
    array_model::add_ammeter [string map {xmemory_d1 xmemory_d2} $flat_pixel]
} -returnCodes error -match glob -result {0 storage pfets*}
test ammeter-two {} -body {
    array_model::add_ammeter "$flat_pixel\n$flat_pixel"
} -returnCodes error -match glob -result {2 storage pfets*}

# seeds
test header-seed {} {
    array_model::instance_header ".param MC_MM_SWITCH=1\n.option seed=2 \n.temp 27\n" 2003
} ".param MC_MM_SWITCH=1\n.option seed=2003\n.temp 27\n"
test header-no-seed {} -body {
    array_model::instance_header ".param MC_MM_SWITCH=1\n" 2003
} -returnCodes error -match glob -result {the header sets the seed 0 times*}

# bisection: a comparator with known trips, the held current 2 nA high in rising steps and 1 nA
# low in falling ones
proc known_pixels {trips differences halving} {
    set result [dict create passes {} held {}]
    foreach direction {rising falling} {
        dict set result passes $direction [lmap difference $differences trip [dict get $trips $direction] {
            expr {[dict get $difference $direction] > $trip}
        }]
        dict set result held $direction [lrepeat [llength $differences] \
            [expr {$direction eq "rising" ? 302e-9 : 299e-9}]]
    }
    return $result
}
set known_trips {rising {12.3e-9 -3.1e-9 40.2e-9} falling {-7.4e-9 20.6e-9 5.0e-9}}
test bisect-known {every trip within half the 1 nA resolution, both directions, both signs} -setup {
    set bench_range [list $array_model::trip_low $array_model::trip_high $array_model::halvings]
    lassign {-16e-9 48e-9 6} array_model::trip_low array_model::trip_high array_model::halvings
} -cleanup {
    lassign $bench_range array_model::trip_low array_model::trip_high array_model::halvings
} -body {
    lassign [array_model::bisect 3 [list known_pixels $known_trips]] bounds held
    set middles [array_model::middles $bounds]
    lassign [lindex [dict get $bounds rising] 0] low high
    list [dict map {direction values} $middles {lmap value $values {format %.1f [expr {$value * 1e9}]}}] \
        [format %.3f [expr {($high - $low) * 1e9}]] [dict get $held falling]
} -result {{rising {12.5 -3.5 40.5} falling {-7.5 20.5 5.5}} 1.000 {2.99e-7 2.99e-7 2.99e-7}}
test bisect-bench-range {the bench's own range and halvings find every trip within half a step} {
    lassign [array_model::bisect 3 [list known_pixels $known_trips]] bounds
    set middles [array_model::middles $bounds]
    set step [expr {($array_model::trip_high - $array_model::trip_low) / 2 ** $array_model::halvings}]
    dict map {direction values} $middles {
        lmap value $values trip [dict get $known_trips $direction] {expr {abs($value - $trip) <= $step / 2}}
    }
} {rising {1 1 1} falling {1 1 1}}
test halve-pass {a pass lowers the upper bound, a fail raises the lower} {
    array_model::halve {rising {{0 8} {0 8}} falling {{-4 4} {-4 4}}} {rising {1 0} falling {0 1}}
} {rising {{0 4.0} {4.0 8}} falling {{0.0 4} {-4 0.0}}}
test halve-count {} -body {
    array_model::halve {rising {{0 8} {0 8}} falling {{0 8} {0 8}}} {rising {1} falling {0 1}}
} -returnCodes error -match glob -result {1 rising outcomes for 2 pixels}

# figures of the bisection: the rising difference 30 nA with 302 nA held, the falling one 10 nA
# with 299 nA held, and the other way round
test figures-known {trips less each step's own offset, the offset the mean of both steps} {
    set bounds {rising {{29.5e-9 30.5e-9}} falling {{9.5e-9 10.5e-9}}}
    lassign [array_model::block_figures $bounds {rising 302e-9 falling 299e-9}] offsets trips resolution
    list [lmap value $offsets {format %.2f [expr {$value * 1e9}]}] \
        [dict map {direction values} $trips {lmap value $values {format %.2f [expr {$value * 1e9}]}}] \
        [format %.2f [expr {$resolution * 1e9}]]
} {0.50 {rising 28.00 falling 11.00} 1.00}
test figures-other-order {} {
    set bounds {rising {{9.5e-9 10.5e-9}} falling {{29.5e-9 30.5e-9}}}
    lassign [array_model::block_figures $bounds {rising 299e-9 falling 302e-9}] offsets trips
    list [lmap value $offsets {format %.2f [expr {$value * 1e9}]}] \
        [dict map {direction values} $trips {lmap value $values {format %.2f [expr {$value * 1e9}]}}]
} {0.50 {rising 11.00 falling 28.00}}
test figures-bound {a difference at a bound fails, named by its direction} -body {
    array_model::block_figures {rising {{20e-9 21e-9}} falling {{-112e-9 -111e-9}}} {rising 3e-7 falling 3e-7}
} -returnCodes error -match glob -result {difference_falling_1 = * ran into a bound*}
test grids-order {light, memory offsets, rising trips, falling trips} {
    set grids [array_model::draw_grids {memory {1e-9 0} rising {35e-9 0} falling {9e-9 0}}]
    list [llength $grids] [llength [lindex $grids 0]] \
        [lmap grid [lrange $grids 1 end] {format %.1f [expr {[lindex $grid 15 15] * 1e9}]}]
} {4 18 {1.0 35.0 9.0}}

# a deck: corner B of step 6 at the light plus the rising difference, e read at step 6's count
proc deck_lines {pattern} {
    set text [array_model::deck_text {header.spice cells.spice} 1.8 $::table {rising 12e-9 falling -3e-9} vheld]
    lsearch -all -inline -regexp [split $text \n] $pattern
}
test deck-corners {NW carries the rising difference, SE the falling one} {
    lmap line [deck_lines {^x(nw|ne|sw|se) }] {lindex $line end}
} {iph=3.12e-07 iph=3e-07 iph=3e-07 iph=2.97e-07}
test deck-reads {each direction read at its own step's count edge and held current} {
    deck_lines {^meas tran (count|held)_}
} {{meas tran count_rising when v(count)=0.9 rise=1 td=2.9e-06} {meas tran held_rising find i(v.xpix.vheld) at=2.465e-06} {meas tran count_falling when v(count)=0.9 rise=1 td=3.9e-06} {meas tran held_falling find i(v.xpix.vheld) at=3.465e-06}}
test deck-includes {} {
    deck_lines {^\.include }
} {{.include header.spice} {.include cells.spice}}

# one pixel's log
test pixel-log {e above half the supply is a pass} {
    array_model::read_pixel [write_case pixel.log \
        "e_rising = 1.79\nheld_rising = 3.02E-07\ne_falling = 0.05\nheld_falling = 2.99E-07\n"] 1.8
} {passes {rising 1 falling 0} held {rising 3.02E-07 falling 2.99E-07}}
test pixel-log-other-order {} {
    dict get [array_model::read_pixel [write_case pixel.log \
        "e_rising = 0.05\nheld_rising = 3.02E-07\ne_falling = 1.79\nheld_falling = 2.99E-07\n"] 1.8] passes
} {rising 0 falling 1}
test pixel-log-missing {} -body {
    array_model::read_pixel [write_case pixel.log "e_rising = 1.79\nheld_rising = 3.02E-07\ne_falling = 0.05\n"] 1.8
} -returnCodes error -match glob -result {the deck printed no held_falling}
test pixel-log-garbled {} -body {
    array_model::read_pixel [write_case pixel.log "e_rising = 1.7.9\n"] 1.8
} -returnCodes error -match glob -result {value of e_rising is not a number*}
test pixel-log-no-file {} -body {
    array_model::read_pixel [file join $scratch no_such.log] 1.8
} -returnCodes error -match glob -result {no log at*}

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
    array_model::check_bounds difference_rising {34e-9 -110e-9 54e-9} 1e-9
} {}
test bounds-low {} -body {
    array_model::check_bounds difference_falling {34e-9 -111.5e-9} 1e-9
} -returnCodes error -match glob -result {difference_falling_2 = * ran into a bound*}
test bounds-high {} -body {
    array_model::check_bounds difference_rising {55.5e-9 34e-9} 1e-9
} -returnCodes error -match glob -result {difference_rising_1 = * ran into a bound*}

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

# the array testbench on made-up parameters: no memory offset, trips of 30 nA unless given
proc run_array {light offsets {rising 30e-9} {falling 30e-9}} {
    set directory [makeDirectory array]
    set parameters [file join $directory parameters.txt]
    array_model::write_parameters $parameters [list $light $offsets [flat 16 16 $rising] [flat 16 16 $falling]]
    array_model::read_edges [array_model::run_array $::root $directory $parameters] 16
}

proc ones {edges} {
    set ones 0
    foreach line $edges {
        incr ones [llength [lsearch -all $line 1]]
    }
    return $ones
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
    list [lindex $edges 0 0] [ones $edges]
} {1 1}

# East corners 15 nA brighter than west ones give +15 nA in the four steps where sel1 falls
# (5, 7, 9, 12) and -15 nA where it rises, so only a falling trip under 15 nA sets an edge; west
# corners brighter do the same for the rising trip.
set east $light
set west $light
for {set r 0} {$r < 18} {incr r} {
    for {set c 9} {$c < 18} {incr c} {
        lset east $r $c 315e-9
    }
    for {set c 0} {$c < 9} {incr c} {
        lset west $r $c 315e-9
    }
}
test array-falling-trip {a low falling trip sets the pixels with brighter east corners} {
    set edges [run_array $east [flat 16 16 0.0] 30e-9 10e-9]
    list [ones $edges] [lindex $edges 5 7] [lindex $edges 5 8] [array_model::count_spurious $east $edges] \
        [ones [run_array $west [flat 16 16 0.0] 30e-9 10e-9]]
} {32 1 1 {32 0} 0}
test array-rising-trip {the same trips the other way round} {
    list [ones [run_array $east [flat 16 16 0.0] 10e-9 30e-9]] \
        [ones [run_array $west [flat 16 16 0.0] 10e-9 30e-9]]
} {0 32}
test array-short-file {a parameter file without the falling trips ends the run} -body {
    set directory [makeDirectory array]
    set parameters [file join $directory parameters.txt]
    array_model::write_parameters $parameters [list $light [flat 16 16 0.0] [flat 16 16 30e-9]]
    array_model::run_array $::root $directory $parameters
} -returnCodes error -match glob -result {the array simulation failed*}

cleanupTests
file delete -force $scratch
