# figures derived from the values that a bench deck prints as "name = number"

namespace eval figures {}
source [file join [file dirname [file normalize [info script]]] patterns.tcl]

proc figures::read_text {path {kind file}} {
    if {![file isfile $path] || ![file readable $path]} {
        error "no $kind at $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc figures::read_values {path} {
    set text [read_text $path log]
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            continue
        }
        if {![string is double -strict $value]} {
            error "value of $name is not a number: $value"
        }
        dict set values $name $value
    }
    return $values
}

proc figures::value {values name} {
    if {![dict exists $values $name]} {
        error "the bench printed no $name"
    }
    return [dict get $values $name]
}

# stored-current error over the larger of 1 nA and 2% of the input
proc figures::error_ratio {stored input} {
    if {$input <= 0} {
        error "input current must be positive: $input"
    }
    return [expr {abs($stored - $input) / max(1e-9, 0.02 * $input)}]
}

# a logic level must be inside the outer 30% of the supply to count as a bit
proc figures::logic_bit {voltage supply} {
    if {$voltage >= 0.7 * $supply} {
        return 1
    }
    if {$voltage <= 0.3 * $supply} {
        return 0
    }
    error "level $voltage V is neither 0 nor 1 at $supply V"
}

proc figures::wrong_bits {bits expected} {
    if {[llength $bits] != [llength $expected]} {
        error "[llength $bits] bits against [llength $expected] expected"
    }
    set wrong 0
    foreach bit $bits want $expected {
        if {$want ni {0 1}} {
            error "expected bit is not 0 or 1: $want"
        }
        if {$bit != $want} {
            incr wrong
        }
    }
    return $wrong
}

# largest of the values whose names start with prefix
proc figures::worst {values prefix} {
    set found {}
    dict for {name value} $values {
        if {[string match ${prefix}* $name]} {
            lappend found $value
        }
    }
    if {![llength $found]} {
        error "the bench printed no ${prefix}*"
    }
    return [tcl::mathfunc::max {*}$found]
}

proc figures::memory_error {values} {
    set ratio [error_ratio [value $values stored] [value $values iin]]
    return [list error_ratio $ratio]
}

# latched edge bits after pd has risen against the pattern's bits, one or more frames
proc figures::edge_bits {values} {
    set supply [value $values supply]
    set bits {}
    set expected {}
    set frame 1
    while {[dict exists $values edge_latched_v_$frame]} {
        lappend bits [logic_bit [dict get $values edge_latched_v_$frame] $supply]
        lappend expected [value $values edge_expected_$frame]
        incr frame
    }
    if {![llength $bits]} {
        error "the bench printed no edge_latched_v_1"
    }
    return [list wrong_bits [wrong_bits $bits $expected]]
}

# one 1 MHz frame: its edge bit, the held current of each step against that step's corner A
# (in nA and as a fraction of the stored-current limit), and the range of x over the compares
proc figures::frames {values} {
    set corners [dict create]
    foreach corner $::patterns::corners {
        dict set corners $corner [value $values corner_na_$corner]
    }
    set worst 0.0
    set worst_ratio 0.0
    set step 0
    foreach mask $::patterns::masks {
        incr step
        set input [dict get $corners [lindex $mask 0]]
        set stored [value $values stored_na_$step]
        set error [expr {$stored - $input}]
        if {abs($error) > abs($worst)} {
            set worst $error
        }
        set worst_ratio [expr {max($worst_ratio, [error_ratio [expr {$stored * 1e-9}] [expr {$input * 1e-9}]])}]
    }
    if {$step != 12} {
        error "the mask table holds $step steps, not 12"
    }
    set lows {}
    set highs {}
    for {set step 1} {$step <= 12} {incr step} {
        lappend lows [value $values x_low_v_$step]
        lappend highs [value $values x_high_v_$step]
    }
    return [concat [edge_bits $values] \
        [list stored_error_na $worst \
            stored_error_ratio $worst_ratio \
            x_compare_low_v [tcl::mathfunc::min {*}$lows] \
            x_compare_high_v [tcl::mathfunc::max {*}$highs]]]
}

proc figures::frames_2mhz {values} {
    return [edge_bits $values]
}

proc figures::robustness {values} {
    return [edge_bits $values]
}

# the clamp loop's margin is the smaller of its sourcing and sinking sides
proc figures::comparator_loop {values} {
    set source [value $values phase_margin_deg_source]
    set sink [value $values phase_margin_deg_sink]
    return [list phase_margin_deg [expr {min($source, $sink)}]]
}

# power-down release to the end of the first sample whose stored current meets the limit
proc figures::wakeup {values} {
    set step 1
    while {[dict exists $values stored_$step]} {
        set ratio [error_ratio [dict get $values stored_$step] [value $values iin]]
        if {$ratio <= 1.0} {
            return [list wake_us [value $values sample_end_us_$step]]
        }
        incr step
    }
    if {$step == 1} {
        error "the bench printed no stored_1"
    }
    error "no sample met the stored-current limit"
}

proc figures::main {argv} {
    lassign $argv bench path
    if {$path eq ""} {
        if {![info exists ::env(SIGNOFF_DIR)]} {
            error "usage: figures.tcl BENCH ?LOG?"
        }
        set path [file join $::env(SIGNOFF_DIR) run.log]
    }
    if {$bench ni {memory_error frames frames_2mhz robustness wakeup comparator_loop}} {
        error "unknown bench $bench"
    }
    foreach {name figure} [$bench [read_values $path]] {
        puts [format "%s = %.6g" $name $figure]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "figures.tcl"} {
    if {[catch {figures::main $argv} message]} {
        puts stderr "figures: $message"
        exit 1
    }
}
