#!/usr/bin/env tclsh
# usage: tclsh scripts/array_model.tcl (as a signoff command bench, with the SIGNOFF_* variables set)

namespace eval array_model {
    variable size 16
    variable instances 8
    variable light 300e-9
    variable light_sigma 5e-9
    variable edge_step 40e-9
    # trip bisection: bounds and halvings, 0.25 nA resolution
    variable trip_low 0.0
    variable trip_high 64e-9
    variable halvings 8
    # least spread in nA of a sampled run's figures
    variable least_sigma 0.05
}
source [file join [file dirname [file normalize [info script]]] figures.tcl]

# deck

proc array_model::memory_site {k} {
    return [string map [list @k $k] {
* memory @k: samples the NW neighbour's light in step 1, its storage supply on its own 0 V source
vmem@k vdd vddp_m@k 0
xmem_m@k x_m@k x_m@k mreset samp1 samp2 boost vcasp_c@k vreset_c@k vddp_m@k vdd 0 memory
xsu_m@k photo_m@k nw_m@k ne_m@k sw_m@k se_m@k x_m@k sel1 sel1_b sel0 sel0_b vcas_c@k vdd 0 switch_unit
xpd_m@k 0 photo_m@k sky130_fd_pr__photodiode area=400e-12 perim=80e-6
iph_m@k photo_m@k 0 {light}
xnw_m@k far1_m@k far2_m@k far3_m@k nw_m@k photo_nw_m@k sel1 sel1_b sel0 sel0_b vcas_c@k vcasp_c@k vreset_c@k vdd 0 neighbour_stub iph={light}
xsink_m@k se_m@k vcasp_c@k vreset_c@k vdd 0 load_stub
cwire_x_m@k x_m@k 0 2f
cline_nw_m@k nw_m@k 0 2.5f
cline_ne_m@k ne_m@k 0 2.5f
cline_sw_m@k sw_m@k 0 2.5f
cline_se_m@k se_m@k 0 2.5f
}]
}

proc array_model::comparator_site {k} {
    set s "c$k"
    return [string map [list @k $k @ $s] {
* comparator @k with its own threshold leg and reference sink, the drawn current on its x; its bias
* block also biases memory @k, as in a pixel
xref_@ iref_@ vdd 0 iref_sink
xbias_@ iref_@ x_@ c_thr_en vcas_@ vcasp_@ vreset_@ vbn_@ vbp_@ vdd 0 threshold_mirror
xcmp_@ x_@ c_cmp_en c_cpre e_@ clamp_@ clamp_@ vbn_@ vdd 0 comparator
ce_@ e_@ 0 3f
xheld_@ x_@ vcasp_@ vdd memory_held
xsu_@ photo_@ nw_@ ne_@ sw_@ se_@ x_@ c_sel1 c_sel1_b c_sel0 c_sel0_b vcas_@ vdd 0 switch_unit
xpd_@ 0 photo_@ sky130_fd_pr__photodiode area=400e-12 perim=80e-6
iph_@ photo_@ 0 10n
xnw_@ far1_@ far2_@ far3_@ nw_@ photo_nw_@ c_sel1 c_sel1_b c_sel0 c_sel0_b vcas_@ vcasp_@ vreset_@ vdd 0 neighbour_stub iph=1p
xsink_@ se_@ vcasp_@ vreset_@ vdd 0 load_stub
cwire_x_@ x_@ 0 2f
cline_nw_@ nw_@ 0 2.5f
cline_ne_@ ne_@ 0 2.5f
cline_sw_@ sw_@ 0 2.5f
cline_se_@ se_@ 0 2.5f
idraw@k x_@ 0 {idraw@k}
}]
}

proc array_model::deck_text {root header netlist edge_copy supply} {
    variable instances
    variable light
    variable trip_low
    variable trip_high
    variable halvings

    append text "array_model: stored-current error and comparator trip of $instances instances each\n"
    append text ".include $header\n"
    append text ".include $netlist\n"
    append text ".include [file join $root benches bench_lib.spice]\n"
    append text ".include $edge_copy\n"
    append text ".option method=gear reltol=1e-4 abstol=1e-14 noinit\n"
    append text ".param light = $light\n"
    for {set k 1} {$k <= $instances} {incr k} {
        append text ".param idraw$k = [expr {($trip_low + $trip_high) / 2.0}]\n"
    }
    append text {
vdd vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* what a memory offers the x of a comparator while it holds no current: storage pfet off, cascode
* drain on x
.subckt memory_held x vcasp vdd
xstore drain vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode x vcasp drain vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* memory phase lines from the sequencer; the trip runs hold it in reset, so these lines stay still
vrst rst_n 0 pwl(0 0 20n 0 21n {vdd})
vpdreq pd_request 0 pwl(0 {vdd} 32n {vdd} 42n 0)
vfast fast 0 0
xedge rst_n pd_request fast edge sel1 sel1_b sel0 sel0_b mreset samp1 samp2 boost thr_en cmp_en
+ cpre count count_b frame_rst pd pd_b frame_done edge_latched vbuf 0 array_edge
vedge edge 0 0

* comparator lines as in comparator_threshold in the trip runs: corner NW selected, threshold leg
* and input switch on from the start, preset released at 100 ns
vhigh high_in 0 {vdd}
vlow low_in 0 0
vpreset preset_in 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xd1 high_in c_sel1 vbuf 0 line_driver
xd2 low_in c_sel1_b vbuf 0 line_driver
xd3 high_in c_sel0 vbuf 0 line_driver
xd4 low_in c_sel0_b vbuf 0 line_driver
vthreshold threshold_in 0 {vdd}
xd5 threshold_in c_thr_en vbuf 0 line_driver
xd6 high_in c_cmp_en vbuf 0 line_driver
xd7 preset_in c_cpre vbuf 0 line_driver
}
    for {set k 1} {$k <= $instances} {incr k} {
        append text [memory_site $k]
    }
    for {set k 1} {$k <= $instances} {incr k} {
        append text [comparator_site $k]
    }

    append text "\n.control\nset num_threads=1\n"
    append text "save v(samp2) v(sel0)"
    for {set k 1} {$k <= $instances} {incr k} {
        append text " vmem$k#branch v(e_c$k)"
    }
    append text "\n"

    # memory run: reset step, then step 1 samples NW while the comparators wait in preset with
    # their threshold legs off, as in a pixel that samples
    append text "alter @vpreset\[pwl\] = \[ 0 $supply 1 $supply \]\n"
    append text "alter vthreshold dc = 0\n"
    append text "tran 5n 1.55u\n"
    append text "meas tran t_samp2 when v(samp2)=0.9 fall=1\n"
    append text "meas tran t_select when v(sel0)=0.9 fall=1\n"
    append text "let held_from = t_samp2 + 10n\nlet held_to = t_select - 2n\n"
    for {set k 1} {$k <= $instances} {incr k} {
        append text "meas tran stored$k avg vmem$k#branch from=held_from to=held_to\n"
        append text "echo \"stored_$k = \$&stored$k\"\n"
    }

    # trip runs: the sequencer held in reset, one bisection for every comparator at once, and
    # alter rather than alterparam because a reset would parse the whole deck again. The held
    # sequencer still makes ngspice cut trtol to 1, which comparator_threshold does not see, so
    # xtrtol puts back the default.
    append text "rusage time\n"
    append text "alter @vrst\[pwl\] = \[ 0 0 1 0 \]\n"
    append text "alter @vpreset\[pwl\] = \[ 0 $supply 100n $supply 100.2n 0 \]\n"
    append text "alter vthreshold dc = $supply\n"
    append text "set xtrtol=7\n"
    for {set k 1} {$k <= $instances} {incr k} {
        append text "set low$k = $trip_low\nset high$k = $trip_high\n"
    }
    append text "repeat $halvings\n"
    for {set k 1} {$k <= $instances} {incr k} {
        append text "  let middle = (\$low$k + \$high$k) / 2\n"
        append text "  set middle$k = \"\$&middle\"\n"
        append text "  alter idraw$k dc = \$middle$k\n"
    }
    append text "  tran 1n 500n 0 10n\n"
    for {set k 1} {$k <= $instances} {incr k} {
        append text "  meas tran level$k find v(e_c$k) at=495n\n"
        append text "  if level$k gt 0.9\n    set high$k = \"\$middle$k\"\n  else\n    set low$k = \"\$middle$k\"\n  end\n"
    }
    append text "end\n"
    for {set k 1} {$k <= $instances} {incr k} {
        append text "let trip = (\$low$k + \$high$k) / 2\necho \"trip_$k = \$&trip\"\n"
    }
    append text "let resolution = \$high1 - \$low1\necho \"resolution = \$&resolution\"\n"
    append text "rusage time\n.endc\n.end\n"
    return $text
}

# the deck's d_cosim model needs the absolute path of the sequencer library
proc array_model::write_edge_copy {root path} {
    set channel [open [file join $root benches array_edge.spice]]
    set text [read $channel]
    close $channel
    if {[string first {$ROOT} $text] < 0} {
        error "array_edge.spice names no \$ROOT path"
    }
    set channel [open $path w]
    puts -nonewline $channel [string map [list {$ROOT} $root] $text]
    close $channel
}

# figures

proc array_model::figure {values name} {
    if {![dict exists $values $name]} {
        error "the deck printed no $name"
    }
    dict get $values $name
}

# values name_1 .. name_count, every one present
proc array_model::series {values name count} {
    set series {}
    for {set k 1} {$k <= $count} {incr k} {
        if {![dict exists $values ${name}_$k]} {
            error "the deck printed no ${name}_$k"
        }
        lappend series [dict get $values ${name}_$k]
    }
    return $series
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
proc array_model::check_bounds {trips resolution} {
    variable trip_low
    variable trip_high
    set k 0
    foreach trip $trips {
        incr k
        if {$trip - $trip_low < $resolution || $trip_high - $trip < $resolution} {
            error "trip_$k = $trip A ran into a bound of the bisection"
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

proc array_model::write_parameters {path light memory_offsets trips} {
    set channel [open $path w]
    foreach grid [list $light $memory_offsets $trips] {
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

proc array_model::run_deck {root directory} {
    variable instances
    set deck [file join $directory array_model.sp]
    set edge_copy [file join $directory array_edge.spice]
    set log [file join $directory array_model.log]
    write_edge_copy $root $edge_copy
    set channel [open $deck w]
    puts -nonewline $channel [deck_text $root $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) $edge_copy $::env(SIGNOFF_VDD)]
    close $channel

    # ngspice reads its settings from the working folder
    set channel [open [file join $directory .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa"
    close $channel

    set here [pwd]
    cd $directory
    set status [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$status} {
        error "ngspice failed on [file tail $deck]: [lindex [split $message \n] 0]"
    }
    check_log $log
    return $log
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

proc array_model::main {} {
    variable size
    variable instances
    variable light
    variable light_sigma

    set root [pwd]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set directory $::env(SIGNOFF_DIR)
    set seed [expr {[info exists ::env(SIGNOFF_SEED)] ? $::env(SIGNOFF_SEED) : ""}]
    set sampled [expr {$seed ne ""}]
    check_header $::env(SIGNOFF_HEADER) $sampled

    # block figures
    set values [figures::read_values [run_deck $root $directory]]
    set errors [errors [series $values stored $instances] $light]
    set trips [series $values trip $instances]
    set resolution [figure $values resolution]
    check_bounds $trips $resolution
    if {$sampled} {
        check_independent memory_offset $errors
        check_independent trip $trips
    }
    lassign [spread $errors] memory_mean memory_sigma
    lassign [spread $trips] trip_mean trip_sigma

    # array: light, memory offsets and trips drawn with a seed fixed by the run's own
    expr {srand(7919 + ($sampled ? $seed : 0))}
    set light_grid [grid [expr {$size + 2}] [expr {$size + 2}] $light $light_sigma]
    set offset_grid [grid $size $size $memory_mean $memory_sigma]
    set trip_grid [grid $size $size $trip_mean $trip_sigma]
    set parameters [file join $directory array_parameters.txt]
    write_parameters $parameters $light_grid $offset_grid $trip_grid
    set edges [read_edges [run_array $root $directory $parameters] $size]
    lassign [count_spurious $light_grid $edges] spurious excluded

    set ones 0
    foreach line $edges {
        incr ones [llength [lsearch -all $line 1]]
    }
    puts [format "memory_offset_mean_na = %.4f" [expr {$memory_mean * 1e9}]]
    puts [format "memory_offset_sigma_na = %.4f" [expr {$memory_sigma * 1e9}]]
    puts [format "trip_mean_na = %.4f" [expr {$trip_mean * 1e9}]]
    puts [format "trip_sigma_na = %.4f" [expr {$trip_sigma * 1e9}]]
    puts [format "trip_resolution_na = %.4f" [expr {$resolution * 1e9}]]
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
