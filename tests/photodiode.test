package require tcltest 2.5
namespace import ::tcltest::*

# The bench photodiode of benches/bench_lib.spice against the kit's sky130_fd_pr__photodiode of the
# same size, at the typical corner: junction capacitance and forward current at 0, 27 and 70 C, and a
# run that leaves forward bias through fc * php in a bounded number of time points.

set root [file dirname [file dirname [file normalize [info script]]]]
set library [file join $root benches bench_lib.spice]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] photodiode-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

proc kit_header {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set base [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set text ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach part {continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
            continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes
            continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells
            rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin} {
        set path [file join $base $part.spice]
        if {![file exists $path]} {
            error "no kit file $path"
        }
        append text ".include $path\n"
    }
    return $text
}

# runs one deck and returns the value of every "name = number" line that it prints
proc run_deck {name body} {
    set deck [file join $::scratch $name.sp]
    set channel [open $deck w]
    puts $channel "$name\n[kit_header].include $::library\n$body\n.end"
    close $channel
    if {[catch {exec ngspice -b $deck 2>@1} output]} {
        error "ngspice failed on $name: $output"
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> key value] && [string is double -strict $value]} {
            dict set values $key $value
        }
    }
    return $values
}

# capacitance at 0.5 V reverse and current at 0.3 V forward of one instance line
proc junction {name instance temperature} {
    set values [run_deck $name "
.temp $temperature
vr c 0 dc 0.5 ac 1
$instance
.control
ac lin 1 1meg 1meg
let cap = imag(-i(vr)) / (2 * 3.141592653589793 * 1e6)
print cap
alter vr dc = -0.3
op
let forward = i(vr)
print forward
.endc"]
    foreach key {cap forward} {
        if {![dict exists $values $key]} {
            error "$name printed no $key"
        }
    }
    return [list [dict get $values cap] [dict get $values forward]]
}

proc ratio_within {measured reference tolerance} {
    expr {abs($measured / $reference - 1.0) <= $tolerance}
}

foreach temperature {0 27 70} {
    test match-$temperature "bench photodiode against the kit device at $temperature C" -body {
        lassign [junction kit_$temperature "xpd 0 c sky130_fd_pr__photodiode area=400 perim=80" $temperature] \
            kit_cap kit_forward
        lassign [junction bench_$temperature "xpd 0 c bench_photodiode" $temperature] bench_cap bench_forward
        list [expr {$kit_cap > 60e-15 && $kit_cap < 110e-15}] [ratio_within $bench_cap $kit_cap 1e-3] \
            [ratio_within $bench_forward $kit_forward 5e-3]
    } -result {1 1 1}
}

# the kit device at a third of its perimeter would differ by far more than the tolerance
test match-catches-size {a photodiode of the wrong perimeter fails the capacitance match} -body {
    lassign [junction kit_small "xpd 0 c sky130_fd_pr__photodiode area=400 perim=27" 27] small_cap
    lassign [junction bench_full "xpd 0 c bench_photodiode" 27] bench_cap
    ratio_within $bench_cap $small_cap 1e-3
} -result 0

# from 0.4 V forward to 0.4 V reverse through 1 Mohm (about 100 ns with the junction) with the
# benches' tolerances; the kit device alone takes over 10^5 points at 0.267 V forward
test release-from-forward-bias {the bench photodiode leaves forward bias in a bounded number of points} -body {
    set values [run_deck release {
.option method=gear reltol=1e-4 abstol=1e-14
vs s 0 pwl(0 -0.4 50n 0.4)
rs s c 1meg
xpd 0 c bench_photodiode
.tran 1n 1u
.control
run
let points = length(time)
let last = c[length(c) - 1]
print points last
.endc}]
    list [expr {[dict get $values points] < 5000}] [expr {abs([dict get $values last] - 0.4) < 0.05}]
} -result {1 1}

file delete -force $scratch
cleanupTests
