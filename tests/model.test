package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_fit.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] model-test-[pid]]
file mkdir $scratch
configure -tmpdir $scratch

set bench [file join $scratch case.vvp]
exec iverilog -g2012 -I [file join $root model] -o $bench \
    [file join $root tests cases pixel_model_case.sv] [file join $root model pixel_model.sv]

# phase edges of the case bench, from mreset falling
set t_reset 0.0
set t_samp1 150e-9
set t_boost 175e-9
set t_samp2 400e-9

proc parameters {args} {
    return [dict merge {gain_error 0 injection_offset 0 low_gain_change 0 reset_current 0 reset_exponent 0
        settling_capacitance 0 capacitance_slope 0 slope_factor 1.3 divider_ratio 1 divider_slope 0 boost_step 0
        boost_slope 0 settling_top 1 leakage_current 0 temperature 27} $args]
}

proc parameter_file {text} {
    return [makeFile $text parameters.txt]
}

proc run_case {file a b {steps 1}} {
    set output [exec vvp -n $::bench +parameters=$file +a=$a +b=$b +steps=$steps 2>@1]
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

proc write_values {values} {
    set text {}
    dict for {name value} $values {
        append text "$name $value\n"
    }
    return [parameter_file $text]
}

proc sample {values a {b 0}} {
    return [run_case [write_values $values] $a $b]
}

proc stored {values a} {
    format %.6e [lindex [dict get [sample $values $a] stored] 0]
}

proc decision {values a b} {
    lindex [dict get [sample $values $a $b] decision] 0
}

# one step from corner A to corner B, as sel1 sel0
proc step_decision {values from to a b} {
    set output [exec vvp -n $::bench +parameters=[write_values $values] +a=$a +b=$b +from=$from +to=$to 2>@1]
    if {![regexp -line {^decision = (\d)$} $output -> decision]} {
        error "no decision in: $output"
    }
    return $decision
}

# exact time constant for a wanted exp(-duration / tau)
proc capacitance_for {duration factor current} {
    set tau [expr {-$duration / log($factor)}]
    return [expr {$tau * $current / [model_fit::slope_voltage 27]}]
}

# stored current
test zero-exact-low {zero error parameters store the input} {
    stored [parameters] 10e-9
} 1.000000e-08
test zero-exact-high {} {
    stored [parameters] 350e-9
} 3.500000e-07
test gain-offset {2% and 0.5 nA on 10 nA} {
    stored [parameters gain_error 0.02 injection_offset 0.5e-9] 10e-9
} 1.070000e-08
test gain-offset-negative {-1% and -0.2 nA on 100 nA} {
    stored [parameters gain_error -0.01 injection_offset -0.2e-9] 100e-9
} 9.880000e-08
test samp2-step-below-top {the slope below settling_top changes by low_gain_change: 10 + 0.1 + 0.2 - 0.04 * 15 nA} {
    stored [parameters gain_error 0.01 injection_offset 0.2e-9 low_gain_change 0.04 settling_top 25e-9] 10e-9
} 9.700000e-09
test samp2-step-above-top {above settling_top the line alone: 100 + 1 + 0.2 nA} {
    stored [parameters gain_error 0.01 injection_offset 0.2e-9 low_gain_change 0.04 settling_top 25e-9] 100e-9
} 1.012000e-07
test samp2-step-at-top {the two slopes meet at settling_top: 25 + 0.25 + 0.2 nA} {
    stored [parameters gain_error 0.01 injection_offset 0.2e-9 low_gain_change 0.04 settling_top 25e-9] 25e-9
} 2.545000e-08
test settling-one-step {30 nA reset, e^-1 over the 400 ns sample: 1 - 10/I = (2/3)(1/2)} {
    stored [parameters reset_current 30e-9 settling_capacitance [capacitance_for 400e-9 0.5 10e-9]] 10e-9
} 1.500000e-08
test settling-reset-power {the reset level follows the input: 60 nA at 20 nA, halved at 10 nA} {
    stored [parameters reset_current 60e-9 reset_exponent 1.0 settling_top 20e-9 \
        settling_capacitance [capacitance_for 400e-9 0.5 10e-9]] 10e-9
} 1.500000e-08
test settling-from-below {a reset below the input rises: 1 - 100/I = (1 - 2)(1/2)} {
    stored [parameters reset_current 50e-9 settling_capacitance [capacitance_for 400e-9 0.5 100e-9]] 100e-9
} 6.666667e-08
test settling-leakage {a settling far faster than the sample ends at the input less the leakage} {
    stored [parameters reset_current 30e-9 leakage_current 0.5e-9 settling_capacitance 1e-18] 10e-9
} 9.500000e-09
test boost-frozen-fine-step {15 nA at samp1, boost to 0.8 of it, no fine step} {
    stored [parameters reset_current 30e-9 divider_ratio 0 \
        settling_capacitance [capacitance_for 150e-9 0.5 10e-9] \
        boost_step [expr {-[model_fit::slope_voltage 27] * log(0.8)}]] 10e-9
} 1.200000e-08
test full-equations {every parameter set, against the equations} {
    set values [parameters gain_error -0.008 injection_offset 0.1e-9 reset_current 17e-9 \
        reset_exponent 0.7 settling_capacitance 80e-15 capacitance_slope 0.6e-6 slope_factor 1.4 divider_ratio 0.85 \
        divider_slope -3e6 boost_step 5e-3 boost_slope 5e4 settling_top 8e-9 \
        leakage_current 0.3e-9 temperature 70]
    set expected [model_fit::stored $values 10e-9 $t_reset $t_samp1 $t_boost $t_samp2]
    set got [lindex [dict get [sample $values 10e-9] stored] 0]
    list [format %.3f [expr {$expected * 1e9}]] [expr {abs($got - $expected) < 1e-6 * $expected}]
} {11.159 1}

# compare: a pass when I_B - stored > threshold + comparator_offset
test compare-above {} {decision [parameters] 100e-9 120.5e-9} 1
test compare-below {} {decision [parameters] 100e-9 119.5e-9} 0
test compare-swapped-above {the same pair the other way round} {decision [parameters] 120.5e-9 100e-9} 0
test compare-swapped-below {} {decision [parameters] 119.5e-9 100e-9} 0
test compare-offset-raises {} {decision [parameters comparator_offset 1e-9] 100e-9 120.5e-9} 0
test compare-offset-lowers {} {decision [parameters comparator_offset -1e-9] 100e-9 119.5e-9} 1
test compare-threshold {} {
    list [decision [parameters threshold 30e-9] 100e-9 130.5e-9] \
        [decision [parameters threshold 30e-9] 100e-9 129.5e-9]
} {1 0}
test compare-against-stored {a 10% gain error moves the trip with the stored current} {
    list [decision [parameters gain_error 0.1] 100e-9 130.5e-9] \
        [decision [parameters gain_error 0.1] 100e-9 129.5e-9]
} {1 0}

# rising_offset: 10 nA on a 20 nA threshold, so a 25 nA difference passes only where sel1 does not rise
proc select_edges {} {
    set values [parameters rising_offset 10e-9]
    lmap {from to} {11 01 01 11 10 00 00 10 11 10 10 11 11 00 00 11 01 10 10 01} {
        step_decision $values $from $to 100e-9 125e-9
    }
}
test rising-by-sel1 {only a rising sel1 adds rising_offset, whatever sel0 does} {
    select_edges
} {1 0 1 0 1 1 1 0 0 1}
test rising-offset-lowers {a negative offset makes a rising step pass below the threshold} {
    list [step_decision [parameters rising_offset -10e-9] 01 11 100e-9 111e-9] \
        [step_decision [parameters rising_offset -10e-9] 11 01 100e-9 111e-9]
} {1 0}
test rising-offset-adds {rising_offset adds to comparator_offset in a rising step only} {
    set values [parameters rising_offset 10e-9 comparator_offset -5e-9]
    list [step_decision $values 01 11 100e-9 124e-9] [step_decision $values 01 11 100e-9 126e-9] \
        [step_decision $values 11 01 100e-9 116e-9] [step_decision $values 11 01 100e-9 114e-9]
} {0 1 1 0}

# pass counter
proc edge_after {steps} {
    set result [run_case [write_values [parameters]] 100e-9 150e-9 $steps]
    list [dict get $result edge] [dict get $result edge_in_power_down]
}
test counter-fourth-pass {} {edge_after 4} {1 0}
test counter-third-pass {} {edge_after 3} {0 0}

# parameter file
test file-missing {} -body {
    run_case [file join $scratch no_such_parameters.txt] 10e-9 0
} -returnCodes error -match glob -result {*no parameter file*}
test file-garbled-value {} -body {
    run_case [parameter_file "gain_error 0.0x2\n"] 10e-9 0
} -returnCodes error -match glob -result {*expected a name and a number*}
test file-unknown-name {} -body {
    run_case [parameter_file "gain 0.02\n"] 10e-9 0
} -returnCodes error -match glob -result {*unknown parameter gain*}
test file-without-low-gain-change {every fitted name but low_gain_change} -body {
    set values [dict remove [parameters] low_gain_change]
    run_case [write_values $values] 10e-9 0
} -returnCodes error -match glob -result {*parameters missing*}
test file-incomplete {a file without the settling parameters} -body {
    run_case [parameter_file "gain_error 0.02\ninjection_offset 0\n"] 10e-9 0
} -returnCodes error -match glob -result {*parameters missing*}

cleanupTests
file delete -force $scratch
