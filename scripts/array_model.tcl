#!/usr/bin/env tclsh
# usage: tclsh scripts/array_model.tcl (as a signoff command bench, with the SIGNOFF_* variables set)

namespace eval array_model {
    variable size 16
    variable instances 5
    variable light 300e-9
    variable light_sigma 5e-9
    variable edge_step 40e-9
    # sel1 rises in step 6 (NE to NW) and falls in step 7 (SW to SE), whose four corners differ
    variable rising_step 6
    variable falling_step 7
    # step 6 starts as in a frame, after step 5, whose corner B is its corner A
    variable lead_step 5
    # trip bisection on corner B less the light: bounds and halvings, 1.3125 nA resolution. The
    # low bound reaches a memory that holds about 100 nA short, so that a failed memory still
    # gives a figure.
    variable trip_low -112e-9
    variable trip_high 56e-9
    variable halvings 7
    # least spread in nA of a sampled run's figures
    variable least_sigma 0.05
    # pixel lines, in the order of the pixel's ports and of the logic bench's words
    variable lines {sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost cmp_en cpre count count_b
        frame_rst pd pd_b}
    variable tick 25e-9
    variable ramp 200e-12
}
source [file join [file dirname [file normalize [info script]]] figures.tcl]

# phase lines

# Frame ticks as benches/phase_lines.sv prints them, "tick STEP TICK WORD", one list of words a
# step, the reset step included
proc array_model::read_phases {text} {
    variable lines
    set width [llength $lines]
    set table [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "tick *" $line]} {
            continue
        }
        if {![regexp "^tick (\\d+) (\\d+) (\[01\]{$width})\$" $line -> step tick word]} {
            error "garbled tick line: $line"
        }
        scan $step %d step
        scan $tick %d tick
        set seen [expr {[dict exists $table $step] ? [llength [dict get $table $step]] : 0}]
        if {$tick != $seen} {
            error "step $step: tick $tick follows tick [expr {$seen - 1}]"
        }
        dict lappend table $step $word
    }
    if {![dict exists $table 0]} {
        error "the logic bench printed no reset step"
    }
    set length [llength [dict get $table 0]]
    dict for {step words} $table {
        if {[llength $words] != $length} {
            error "step $step has [llength $words] ticks, the reset step $length"
        }
    }
    return $table
}

proc array_model::run_phases {root directory} {
    set image [file join $directory phase_lines.vvp]
    set log [file join $directory phase_lines.log]
    set sources [lmap file {benches/phase_lines.sv rtl/sequencer.sv} {file join $root $file}]
    if {[catch {exec iverilog -g2012 -o $image {*}$sources > $log 2>@1}]} {
        error "iverilog failed on the phase-line bench: see $log"
    }
    if {[catch {exec vvp -n $image} output]} {
        error "the phase-line bench failed: $output"
    }
    read_phases $output
}

# corner on the pass gates in a word, from sel1 and sel0 and their complements
proc array_model::corner {word} {
    lassign [split [string range $word 0 3] ""] sel1 sel1_b sel0 sel0_b
    if {$sel1 eq $sel1_b || $sel0 eq $sel0_b} {
        error "select lines are not complementary in $word"
    }
    dict get {11 nw 01 ne 10 sw 00 se} $sel1$sel0
}

# corner A at the step's first tick and corner B at its last
proc array_model::corners {table step} {
    if {![dict exists $table $step]} {
        error "the frame has no step $step"
    }
    set words [dict get $table $step]
    list [corner [lindex $words 0]] [corner [lindex $words end]]
}

proc array_model::direction {table step} {
    lassign [corners $table $step] a b
    set from [expr {$a in {nw sw}}]
    set to [expr {$b in {nw sw}}]
    if {$from == $to} {
        return steady
    }
    expr {$to ? "rising" : "falling"}
}

# Corner A of both steps carries the light and corner B of each the light plus the difference of
# its direction, so the steps must not share a corner.
proc array_model::corner_currents {table light differences} {
    variable rising_step
    variable falling_step
    set currents [dict create nw $light ne $light sw $light se $light]
    set used {}
    foreach direction {rising falling} step [list $rising_step $falling_step] {
        if {[direction $table $step] ne $direction} {
            error "sel1 is not $direction in step $step"
        }
        lassign [corners $table $step] a b
        foreach corner [list $a $b] {
            if {$corner in $used} {
                error "steps $rising_step and $falling_step share corner $corner"
            }
            lappend used $corner
        }
        dict set currents $b [expr {$light + [dict get $differences $direction]}]
    }
    return $currents
}

# the reset step, the lead step and the two measured steps, in frame order
proc array_model::spliced_steps {} {
    variable lead_step
    variable rising_step
    variable falling_step
    lsort -integer -unique [list 0 $lead_step $rising_step $falling_step]
}

# Where the splice skips steps, the select lines must hold across the joint, so that every select
# edge in the run is one that a frame has at that point.
proc array_model::splice {table} {
    set words {}
    set previous {}
    foreach step [spliced_steps] {
        if {![dict exists $table $step]} {
            error "the frame has no step $step"
        }
        set first [corner [lindex [dict get $table $step] 0]]
        if {$previous ne "" && $step != $previous + 1 && [corner [lindex $words end]] ne $first} {
            error "step $step starts on $first, step $previous ends on [corner [lindex $words end]]"
        }
        lappend words {*}[dict get $table $step]
        set previous $step
    }
    return $words
}

# first tick of a step in the splice
proc array_model::step_start {table step} {
    set start 0
    foreach spliced [spliced_steps] {
        if {$spliced == $step} {
            return $start
        }
        incr start [llength [dict get $table $spliced]]
    }
    error "step $step is not spliced"
}

# first tick of a step at which a line changes as asked
proc array_model::first_change {words index from to} {
    for {set position 1} {$position < [llength $words]} {incr position} {
        if {[string index [lindex $words $position-1] $index] eq $from
                && [string index [lindex $words $position] $index] eq $to} {
            return $position
        }
    }
    error "line $index never goes from $from to $to"
}

# one PWL source a line into the array-edge buffer; a word holds from the start of its tick, and
# each change ramps over ramp like the array edge's bridges
proc array_model::sources {words supply} {
    variable lines
    variable tick
    variable ramp
    set text ""
    set index 0
    foreach line $lines {
        set previous [string index [lindex $words 0] $index]
        set points [list 0 [format %g [expr {$previous * $supply}]]]
        set position 0
        foreach word $words {
            set bit [string index $word $index]
            if {$bit ne $previous} {
                set start [expr {$position * $tick}]
                lappend points [format %.8g $start] [format %g [expr {$previous * $supply}]] \
                    [format %.8g [expr {$start + $ramp}]] [format %g [expr {$bit * $supply}]]
                set previous $bit
            }
            incr position
        }
        append text "v$line ${line}_in 0 pwl([join $points])\n"
        incr index
    }
    return $text
}

# The array edge's line buffers and row loads, as one part for each pixel: every element of
# array_edge.spice that names a LINE or LINE_near node, with LINE_in and LINE as ports.
proc array_model::line_loads {edge_text} {
    variable lines
    set body {}
    set nodes {}
    foreach line [split $edge_text \n] {
        set tokens [regexp -all -inline {\S+} $line]
        if {[llength $tokens] < 3 || [string match {[*.+]*} [lindex $tokens 0]]} {
            continue
        }
        switch -glob -- [string tolower [lindex $tokens 0]] {
            x* {set element_nodes [lrange $tokens 1 end-1]}
            c* - r* {set element_nodes [lrange $tokens 1 2]}
            default {continue}
        }
        set named [lmap node $element_nodes {
            regsub {_near$} $node "" name
            if {$name in $lines} {set node} else continue
        }]
        if {![llength $named]} {
            continue
        }
        lappend body $line
        lappend nodes {*}$element_nodes
    }
    set ports {}
    foreach suffix {_in {}} {
        foreach line $lines {
            if {"$line$suffix" ni $nodes} {
                error "array_edge.spice has no $line$suffix on its line buffers"
            }
            lappend ports $line$suffix
        }
    }
    foreach node $nodes {
        if {$node ni $ports && $node ni {vbuf vss} && ![regexp {^(.+)_near$} $node]} {
            error "array_edge.spice line load names an unknown node $node"
        }
    }
    return ".subckt phase_line_loads $ports vbuf vss\n[join $body \n]\n.ends\n"
}

# pixel netlist

# A 0 V source in series with the storage pfet's source reads the held current of each pixel's
# own storage device, mismatch included, where a replica outside the pixel would draw its own.
# Returns the netlist and the probe below a pixel instance.
proc array_model::add_ammeter {text} {
    set found {}
    set lines [split $text \n]
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^(x\S*)\s+(xmemory_d1|d1)\s+(xmemory_g|g)\s+(\S+)\s+\S+\s+sky130_fd_pr__pfet_01v8\M} \
                $line -> name drain gate source]} {
            lappend found $index $drain $source
        }
        incr index
    }
    if {[llength $found] != 3} {
        error "[expr {[llength $found] / 3}] storage pfets with gate g and drain d1 in the netlist, not one"
    }
    lassign $found index drain source
    set line [lindex $lines $index]
    regexp -nocase {^(\S+\s+\S+\s+\S+\s+)\S+(.*)$} $line -> before after
    lset lines $index "${before}held_source$after"
    set next [expr {$index + 1}]
    while {$next < [llength $lines] && [string match +* [lindex $lines $next]]} {
        incr next
    }
    set lines [linsert $lines $next "vheld $source held_source 0"]
    set probe [expr {$drain eq "d1" ? "xmemory.vheld" : "vheld"}]
    list [join $lines \n] $probe
}

# deck

proc array_model::pixel_site {currents light} {
    variable lines
    set inputs [join [lmap line $lines {set line ${line}_in}]]
    set names [join $lines]
    set text "\n* the pixel, its lines through the array edge's buffers and row load\n"
    append text "xref iref vdd 0 iref_sink\n"
    append text "xloads $inputs $names vbuf 0 phase_line_loads\n"
    append text "xpix photo nw ne sw se iref $names edge vdd 0 pixel\n"
    append text "xpd 0 photo bench_photodiode\n"
    append text "iph photo 0 [format %.8g $light]\n"
    append text "\n* one more bias block stands in for the neighbours' own\n"
    append text "xstubbias iref_stub stub_th vcas_stub vcasp_stub vreset_stub vbn_stub vbp_stub vdd 0 threshold_mirror\n"
    append text "xrefstub iref_stub vdd 0 iref_sink\n"
    append text "\n* each neighbour faces the pixel with its opposite corner, its other lines on load stubs\n"
    set bias "vcasp_stub vreset_stub vdd 0"
    foreach corner {nw ne sw se} facing {se sw ne nw} {
        set ports {}
        set far 0
        foreach side {nw ne sw se} {
            if {$side eq $facing} {
                lappend ports $corner
            } else {
                lappend ports far_$corner[incr far]
                append text "xload_$corner$far far_$corner$far $bias load_stub\n"
            }
        }
        append text "x$corner $ports photo_$corner [lrange $names 0 3] vcas_stub $bias neighbour_stub iph=[format %.8g [dict get $currents $corner]]\n"
    }
    return $text
}

# times in a measured step: the held current 15 ns after samp2 opens and before corner B, e at
# the count edge
proc array_model::step_times {table step} {
    variable lines
    variable tick
    set words [dict get $table $step]
    set start [step_start $table $step]
    set samp2 [first_change $words [lsearch $lines samp2] 1 0]
    set count [first_change $words [lsearch $lines count] 0 1]
    set select [lsearch -exact [lmap word $words {corner $word}] [lindex [corners $table $step] 1]]
    if {!($samp2 < $select && $select < $count) || ($select - $samp2) * $tick < 20e-9} {
        error "step $step: samp2 opens at tick $samp2, corner B at $select, count at $count"
    }
    dict create \
        held_at [expr {($start + $samp2) * $tick + 15e-9}] \
        count_after [expr {($start + $count - 1) * $tick}] \
        end [expr {($start + $count) * $tick}]
}

proc array_model::deck_text {paths supply table difference probe} {
    variable light
    variable rising_step
    variable falling_step
    variable tick

    append text "array_model: e of one pixel at the count edge of a step where sel1 rises and one where it falls\n"
    foreach path $paths {
        append text ".include $path\n"
    }
    append text ".option method=gear reltol=5e-4 abstol=1e-14\n"
    append text "\nvdd vdd 0 {vdd}\nvbuf vbuf 0 {vdd}\n"
    append text "\n* sequencer lines from its logic simulation: steps [join [spliced_steps] ", "] of a frame\n"
    append text [sources [splice $table] $supply]
    append text [pixel_site [corner_currents $table $light $difference] $light]

    set end 0.0
    foreach direction {rising falling} step [list $rising_step $falling_step] {
        dict set times $direction [step_times $table $step]
        set end [expr {max($end, [dict get $times $direction end])}]
    }
    append text "\n.control\nset num_threads=1\nsave v(count) v(xpix.e) v.xpix.$probe#branch\n"
    append text "tran 5n [format %.8g [expr {$end + $tick / 2}]] 0 10n\n"
    set half [expr {$supply / 2.0}]
    dict for {direction window} $times {
        dict with window {}
        append text "meas tran count_$direction when v(count)=$half rise=1 td=[format %.8g $count_after]\n"
        append text "meas tran e_$direction find v(xpix.e) at=count_$direction\n"
        append text "meas tran held_$direction find i(v.xpix.$probe) at=[format %.8g $held_at]\n"
        append text "echo \"e_$direction = \$&e_$direction\"\n"
        append text "echo \"held_$direction = \$&held_$direction\"\n"
    }
    append text "rusage time\n.endc\n.end\n"
    return $text
}

# bisection

proc array_model::middles {bounds} {
    dict map {direction ranges} $bounds {
        lmap range $ranges {expr {([lindex $range 0] + [lindex $range 1]) / 2.0}}
    }
}

# a pass (e high at the count edge) puts the trip below the difference tried
proc array_model::halve {bounds passes} {
    dict map {direction ranges} $bounds {
        set outcomes [dict get $passes $direction]
        if {[llength $outcomes] != [llength $ranges]} {
            error "[llength $outcomes] $direction outcomes for [llength $ranges] pixels"
        }
        lmap range $ranges passed $outcomes {
            lassign $range low high
            set middle [expr {($low + $high) / 2.0}]
            if {$passed} {
                list $low $middle
            } else {
                list $middle $high
            }
        }
    }
}

# Both directions of every pixel are halved together. simulate gets the differences to try, one
# dict of rising and falling a pixel, and returns the passes and held currents by direction. The
# held currents of the last halving are kept.
proc array_model::bisect {count simulate} {
    variable trip_low
    variable trip_high
    variable halvings
    set range [list $trip_low $trip_high]
    set bounds [dict create rising [lrepeat $count $range] falling [lrepeat $count $range]]
    set held {}
    for {set halving 1} {$halving <= $halvings} {incr halving} {
        set middles [middles $bounds]
        set differences [lmap rising [dict get $middles rising] falling [dict get $middles falling] {
            dict create rising $rising falling $falling
        }]
        set result [{*}$simulate $differences $halving]
        set bounds [halve $bounds [dict get $result passes]]
        set held [dict get $result held]
    }
    list $bounds $held
}

# e at the count edge as a pass, and the held current, in both directions
proc array_model::read_pixel {path supply} {
    set values [figures::read_values $path]
    set result [dict create]
    foreach direction {rising falling} {
        dict set result passes $direction [expr {[figure $values e_$direction] > $supply / 2.0}]
        dict set result held $direction [figure $values held_$direction]
    }
    return $result
}

# figures

proc array_model::figure {values name} {
    if {![dict exists $values $name]} {
        error "the deck printed no $name"
    }
    dict get $values $name
}

# stored-current error, positive when the memory holds more than its input
proc array_model::errors {stored input} {
    lmap value $stored {expr {$value - $input}}
}

# sample mean and sigma (n - 1)
proc array_model::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs at least two values, got $count"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: $value"
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list $mean [expr {sqrt($squares / ($count - 1))}]
}

# a sampled run must carry the kit's mismatch switch
proc array_model::check_header {path sampled} {
    if {![file readable $path]} {
        error "no header at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.param\s+MC_MM_SWITCH\s*=\s*(\S+)} $text -> switch]} {
        error "the header sets no MC_MM_SWITCH"
    }
    if {$sampled && $switch != 1} {
        error "sampled run with MC_MM_SWITCH=$switch: mismatch is off"
    }
    return $switch
}

# Instances that shared one mismatch draw would agree to the last digit, so a sampled run must
# show a spread of at least least_sigma nA in each figure.
proc array_model::check_independent {name values} {
    variable least_sigma
    lassign [spread $values] mean sigma
    if {$sigma * 1e9 < $least_sigma} {
        error "$name spread is [format %.3g [expr {$sigma * 1e9}]] nA over [llength $values] instances: the instances do not draw independently"
    }
}

# a trip within one step of a bound never decided inside the bisection's range
proc array_model::check_bounds {name trips resolution} {
    variable trip_low
    variable trip_high
    set k 0
    foreach trip $trips {
        incr k
        if {$trip - $trip_low < $resolution || $trip_high - $trip < $resolution} {
            error "${name}_$k = $trip A ran into a bound of the bisection"
        }
    }
}

# Gaussian draws from Tcl's seeded generator (Box-Muller, one value a pair of uniforms)
proc array_model::gaussian {mean sigma} {
    set u [expr {1.0 - rand()}]
    set v [expr {rand()}]
    expr {$mean + $sigma * sqrt(-2.0 * log($u)) * cos(2.0 * acos(-1.0) * $v)}
}

proc array_model::grid {rows columns mean sigma} {
    set grid {}
    for {set r 0} {$r < $rows} {incr r} {
        set line {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend line [gaussian $mean $sigma]
        }
        lappend grid $line
    }
    return $grid
}

# spurious edges

# A pixel reads the four diagonal corners of its 3x3 neighbourhood, light(r, c) to light(r+2, c+2)
# for pixel (r, c), the ring included. Its neighbourhood holds a real edge when the brightest and
# darkest of those corners differ by at least edge_step; such a pixel is left out whatever its
# edge bit. Every other pixel with its edge bit set is a spurious edge.
proc array_model::count_spurious {light edges} {
    variable edge_step
    set rows [llength $edges]
    if {[llength $light] != $rows + 2} {
        error "light grid has [llength $light] rows for $rows rows of edge bits"
    }
    set spurious 0
    set excluded 0
    for {set r 0} {$r < $rows} {incr r} {
        set bits [lindex $edges $r]
        set columns [llength $bits]
        for {set c 0} {$c < $columns} {incr c} {
            set corners {}
            foreach {dr dc} {0 0 0 2 2 0 2 2} {
                set current [lindex $light [expr {$r + $dr}] [expr {$c + $dc}]]
                if {![string is double -strict $current]} {
                    error "no light at ([expr {$r + $dr}], [expr {$c + $dc}])"
                }
                lappend corners $current
            }
            set bit [lindex $bits $c]
            if {$bit ni {0 1}} {
                error "edge bit of pixel ($r, $c) is not 0 or 1: $bit"
            }
            set step [expr {[tcl::mathfunc::max {*}$corners] - [tcl::mathfunc::min {*}$corners]}]
            if {$step >= $edge_step * (1 - 1e-9)} {
                incr excluded
            } elseif {$bit} {
                incr spurious
            }
        }
    }
    list $spurious $excluded
}

# edge bits as the array testbench writes them, one line of 0 and 1 a row
proc array_model::read_edges {path size} {
    if {![file readable $path]} {
        error "no edge bits at $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] != $size} {
        error "$path holds [llength $lines] rows of edge bits, not $size"
    }
    set edges {}
    foreach line $lines {
        if {![regexp "^\[01\]{$size}\$" $line]} {
            error "garbled row of edge bits: $line"
        }
        lappend edges [split $line ""]
    }
    return $edges
}

# light, memory offsets, rising trips, falling trips, one grid row a line
proc array_model::write_parameters {path grids} {
    set channel [open $path w]
    foreach grid $grids {
        foreach line $grid {
            puts $channel [join [lmap value $line {format %.6e $value}] " "]
        }
    }
    close $channel
}

# runs

# gmin stepping may fail and hand over to the next method, so only the last one counts
proc array_model::check_log {path} {
    set text [figures::read_text $path log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error\M|source stepping failed|aborted|interrupted|timestep too small|iteration limit} $line]} {
            error "ngspice reported: [string trim $line]"
        }
    }
}

proc array_model::run_array {root directory parameters} {
    set binary [file join $directory array_tb.vvp]
    set edges [file join $directory edge_bits.txt]
    set log [file join $directory array_tb.log]
    set sources [lmap file {model/array_tb.sv model/pixel_model.sv rtl/sequencer.sv} {file join $root $file}]
    if {[catch {exec iverilog -g2012 -o $binary {*}$sources > $log 2>@1} message]} {
        error "iverilog failed: see $log"
    }
    file delete $edges
    if {[catch {exec vvp -n $binary +parameters=$parameters +edges=$edges >> $log 2>@1} message]} {
        error "the array simulation failed: see $log"
    }
    return $edges
}

proc array_model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Each pixel is simulated on its own, because one deck of several takes the union of their time
# steps and grows with the square of the count. ngspice keeps the first seed that it reads, so
# every pixel gets a header copy whose seed line is replaced, and so its own mismatch draw.
proc array_model::instance_header {text seed} {
    set count [regsub -all -line {^\.option\s+seed\s*=.*$} $text ".option seed=$seed" text]
    if {$count != 1} {
        error "the header sets the seed $count times, not once"
    }
    return $text
}

# the parts that every deck includes, written once into the run folder
proc array_model::prepare {root directory base_seed} {
    variable instances
    lassign [add_ammeter [figures::read_text $::env(SIGNOFF_NETLIST) netlist]] netlist probe
    set cells [file join $directory pixels.spice]
    write_text $cells $netlist
    set loads [file join $directory phase_line_loads.spice]
    write_text $loads [line_loads [figures::read_text [file join $root benches array_edge.spice]]]

    # ngspice reads its settings from the working folder
    write_text [file join $directory .spiceinit] \
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
    set header [figures::read_text $::env(SIGNOFF_HEADER) header]
    set pixels {}
    for {set k 1} {$k <= $instances} {incr k} {
        set copy [file join $directory header_$k.spice]
        write_text $copy [instance_header $header [expr {1000 * $base_seed + $k}]]
        lappend pixels [list $copy $cells [file join $root benches bench_lib.spice] $loads]
    }
    list $pixels $probe
}

proc array_model::run_halving {directory pixels supply table probe differences halving} {
    set result [dict create passes {rising {} falling {}} held {rising {} falling {}}]
    set k 0
    foreach paths $pixels difference $differences {
        set name halving_${halving}_pixel_[incr k]
        set deck [file join $directory $name.sp]
        set log [file join $directory $name.log]
        write_text $deck [deck_text $paths $supply $table $difference $probe]
        set here [pwd]
        cd $directory
        set status [catch {exec ngspice -b $deck > $log 2>@1} message]
        cd $here
        if {$status} {
            error "ngspice failed on $name.sp: [lindex [split $message \n] 0]"
        }
        check_log $log
        set pixel [read_pixel $log $supply]
        foreach kind {passes held} {
            foreach direction {rising falling} {
                dict set result $kind $direction \
                    [linsert [dict get $result $kind $direction] end [dict get $pixel $kind $direction]]
            }
        }
    }
    return $result
}

# Memory offset of each pixel (the mean of its two steps) and its trips, each the difference at
# which e rose less that step's own offset, from the bisection's bounds and the last held currents
proc array_model::block_figures {bounds held} {
    variable light
    set differences [middles $bounds]
    lassign [lindex [dict get $bounds rising] 0] low high
    set resolution [expr {$high - $low}]
    set errors {}
    foreach direction {rising falling} {
        check_bounds difference_$direction [dict get $differences $direction] $resolution
        set step_errors [errors [dict get $held $direction] $light]
        dict set trips $direction [lmap difference [dict get $differences $direction] error $step_errors {
            expr {$difference - $error}
        }]
        lappend errors $step_errors
    }
    set offsets [lmap rising [lindex $errors 0] falling [lindex $errors 1] {
        expr {($rising + $falling) / 2.0}
    }]
    list $offsets $trips $resolution
}

# light with the ring, then memory offsets, rising trips and falling trips of the 16x16 pixels
proc array_model::draw_grids {spreads} {
    variable size
    variable light
    variable light_sigma
    set grids [list [grid [expr {$size + 2}] [expr {$size + 2}] $light $light_sigma]]
    foreach name {memory rising falling} {
        lassign [dict get $spreads $name] mean sigma
        lappend grids [grid $size $size $mean $sigma]
    }
    return $grids
}

proc array_model::main {} {
    variable size
    variable instances

    set root [pwd]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set supply $::env(SIGNOFF_VDD)
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set sampled [expr {$seed ne ""}]
    check_header $::env(SIGNOFF_HEADER) $sampled

    # block figures
    set table [run_phases $root $directory]
    lassign [prepare $root $directory [expr {$sampled ? $seed : 0}]] pixels probe
    lassign [bisect $instances [list array_model::run_halving $directory $pixels $supply $table $probe]] \
        bounds held
    lassign [block_figures $bounds $held] offsets trips resolution
    if {$sampled} {
        check_independent memory_offset $offsets
        check_independent trip_rising [dict get $trips rising]
        check_independent trip_falling [dict get $trips falling]
    }
    set spreads [dict create memory [spread $offsets]]
    foreach direction {rising falling} {
        dict set spreads $direction [spread [dict get $trips $direction]]
    }

    # array: light, memory offsets and trips drawn with a seed fixed by the run's own
    expr {srand(7919 + ($sampled ? $seed : 0))}
    set grids [draw_grids $spreads]
    set parameters [file join $directory array_parameters.txt]
    write_parameters $parameters $grids
    set edges [read_edges [run_array $root $directory $parameters] $size]
    lassign [count_spurious [lindex $grids 0] $edges] spurious excluded

    set ones 0
    foreach line $edges {
        incr ones [llength [lsearch -all $line 1]]
    }
    lassign [dict get $spreads memory] memory_mean memory_sigma
    lassign [dict get $spreads rising] rising_mean rising_sigma
    lassign [dict get $spreads falling] falling_mean falling_sigma
    foreach {name value} [list \
            memory_offset_mean_na $memory_mean memory_offset_sigma_na $memory_sigma \
            trip_rising_mean_na $rising_mean trip_rising_sigma_na $rising_sigma \
            trip_falling_mean_na $falling_mean trip_falling_sigma_na $falling_sigma \
            trip_resolution_na $resolution] {
        puts [format "%s = %.4f" $name [expr {$value * 1e9}]]
    }
    puts "edge_bits_set = $ones"
    puts "real_edge_pixels = $excluded"
    puts "spurious_edges = $spurious"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {array_model::main} message]} {
        puts stderr "array_model: $message"
        exit 1
    }
}
