package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts model_agreement.tcl]

proc close_to {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# settling
test settle-halfway {20 nA towards 10 nA over tau ln 2: 1 - 10/I = 0.5 x 0.5} {
    format %.4e [model_fit::settle 20e-9 10e-9 [expr {100e-9 * log(2)}] 100e-9]
} 1.3333e-08
test settle-from-below {5 nA towards 10 nA over tau ln 2: 1 - 10/I = -1 x 0.5} {
    format %.4e [model_fit::settle 5e-9 10e-9 [expr {100e-9 * log(2)}] 100e-9]
} 6.6667e-09
test settle-backwards {a negative duration returns to the start} {
    format %.4e [model_fit::settle [expr {40e-9 / 3}] 10e-9 [expr {-100e-9 * log(2)}] 100e-9]
} 2.0000e-08
test time-constant-both-sides {from above and from below} {
    list [format %.4g [model_fit::time_constant 20e-9 [expr {40e-9 / 3}] 10e-9 [expr {100e-9 * log(2)}]]] \
        [format %.4g [model_fit::time_constant 5e-9 [expr {20e-9 / 3}] 10e-9 [expr {100e-9 * log(2)}]]]
} {1e-07 1e-07}
test time-constant-away {a current moving away from the target has no time constant} -body {
    model_fit::time_constant 12e-9 14e-9 10e-9 100e-9
} -returnCodes error -match glob -result {no settling*}
test time-constant-crossing {} -body {
    model_fit::time_constant 12e-9 9e-9 10e-9 100e-9
} -returnCodes error -match glob -result {no settling*}

# final current from three equally spaced points
test final-from-above {20, 13.33 and 11.43 nA, halfway each time towards 10 nA} {
    format %.4e [model_fit::final_current 20e-9 [expr {40e-9 / 3}] [expr {80e-9 / 7}]]
} 1.0000e-08
test final-from-below {5, 6.67 and 8 nA towards 10 nA} {
    format %.4e [model_fit::final_current 5e-9 [expr {20e-9 / 3}] 8e-9]
} 1.0000e-08
test final-not-settling {} -body {
    model_fit::final_current 5e-9 6e-9 8e-9
} -returnCodes error -match glob -result {no settling*}

# line
test line-known {y = 2x + 1, in both orders} {
    list [model_fit::line {1 3 2 5 3 7}] [model_fit::line {3 7 1 3 2 5}]
} {{2.0 1.0} {2.0 1.0}}
test line-negative {a falling line keeps its sign} {
    model_fit::line {0 1 2 -3}
} {-2.0 1.0}
test line-one-point {} -body {
    model_fit::line {1 3}
} -returnCodes error -match glob -result {*at least two points*}
test line-same-x {} -body {
    model_fit::line {1 3 1 5}
} -returnCodes error -match glob -result {*two different x values*}

# made-up runs from known parameters, with phase times as the memory_error deck reads them
set known [dict create gain_error -0.008 injection_offset 0.12e-9 low_gain_change 0.011 reset_current 37e-9 reset_exponent 0.6 \
    settling_capacitance 80e-15 capacitance_slope 0.5e-6 divider_ratio 0.85 divider_slope -4e6 \
    boost_step 5e-3 boost_slope 4e4 settling_top 25e-9 leakage_current 0.4e-9]
set slope [expr {1.3 * 1.380649e-23 * (27 + 273.15) / 1.602176634e-19}]

proc relax {start target duration tau} {
    expr {1.0 / (1.0 / $target - (1.0 / $target - 1.0 / $start) * exp(-$duration / $tau))}
}

proc made_up_run {current} {
    dict with ::known {}
    set bounded [expr {min($current, $settling_top)}]
    set tau_coarse [expr {($settling_capacitance + $capacitance_slope * $bounded) * $::slope / $current}]
    set tau_fine [expr {$tau_coarse / ($divider_ratio + $divider_slope * $bounded)}]
    set t_reset 2.1e-6
    set t_samp1 [expr {$t_reset + 150e-9}]
    set t_boost [expr {$t_samp1 + 25e-9}]
    set t_samp2 [expr {$t_reset + 400e-9}]
    set settled [expr {$current - $leakage_current}]
    set reset [expr {$reset_current * ($current / $settling_top) ** $reset_exponent}]
    set samp1 [relax $reset $settled 150e-9 $tau_coarse]
    set boosted [expr {[relax $samp1 $settled 25e-9 $tau_fine] \
        * exp(-($boost_step + $boost_slope * $bounded) / $::slope)}]
    set end [relax $boosted $settled 225e-9 $tau_fine]
    dict create iin $current \
        stored [expr {$current * (1 + $gain_error) + $injection_offset \
            + $low_gain_change * min($current - $settling_top, 0.0) + $end - $current}] \
        stored_early_coarse [relax $reset $settled 27.5e-9 $tau_coarse] \
        stored_at_samp1 [relax $reset $settled 147e-9 $tau_coarse] \
        stored_after_boost [relax $boosted $settled 22.5e-9 $tau_fine] \
        stored_mid_fine [relax $boosted $settled 122.25e-9 $tau_fine] \
        stored_at_450ns [relax $boosted $settled 222e-9 $tau_fine] \
        time_reset $t_reset time_early_coarse [expr {$t_reset + 27.5e-9}] \
        time_samp1 $t_samp1 time_at_samp1 [expr {$t_samp1 - 3e-9}] \
        time_boost $t_boost time_after_boost [expr {$t_boost + 22.5e-9}] \
        time_samp2 $t_samp2 time_at_450ns [expr {$t_samp2 - 3e-9}]
}

proc made_up_fit {} {
    set settling [list [made_up_run 15e-9] [made_up_run 25e-9]]
    set injection {}
    foreach current {15e-9 25e-9 60e-9 150e-9 350e-9} {
        lappend injection [made_up_run $current]
    }
    model_fit::fit [made_up_run 60e-9] $settling $injection 27
}

test fit-known-answer {every fitted parameter within 1e-6 of the made-up value} {
    set fitted [made_up_fit]
    set wrong {}
    dict for {name value} $::known {
        if {![close_to [dict get $fitted $name] $value]} {
            lappend wrong $name [dict get $fitted $name]
        }
    }
    list $wrong [dict get $fitted slope_factor] [dict get $fitted temperature]
} {{} 1.3 27}
test fit-predicts-10na {the fit carried to 10 nA gives the made-up run's stored current} {
    set fitted [made_up_fit]
    set run [made_up_run 10e-9]
    set predicted [model_fit::stored $fitted 10e-9 0 150e-9 175e-9 400e-9]
    close_to $predicted [dict get $run stored]
} 1
test fit-missing-value {} -body {
    set run [dict remove [made_up_run 15e-9] stored_at_450ns]
    model_fit::fit [made_up_run 60e-9] [list $run [made_up_run 25e-9]] \
        [list [made_up_run 60e-9] [made_up_run 150e-9]] 27
} -returnCodes error -match glob -result {*printed no stored_at_450ns*}
test fit-one-settling-run {the reset line needs two runs} -body {
    model_fit::fit [made_up_run 60e-9] [list [made_up_run 15e-9]] \
        [list [made_up_run 60e-9] [made_up_run 150e-9]] 27
} -returnCodes error -match glob -result {*at least two points*}

test anchored-slope-known {slope 2 through (1, 1)} {
    model_fit::anchored_slope {3 5 5 9} 1 1
} 2.0
test anchored-slope-sign {a falling line through the same point} {
    model_fit::anchored_slope {3 -3 5 -7} 1 1
} -2.0
test anchored-slope-only-anchor {} -body {
    model_fit::anchored_slope {1 4} 1 1
} -returnCodes error -match glob -result {*needs a point elsewhere*}
test fit-no-run-at-top {samp2's two slopes meet at the highest settling current} -body {
    model_fit::fit [made_up_run 60e-9] [list [made_up_run 15e-9] [made_up_run 25e-9]] \
        [list [made_up_run 15e-9] [made_up_run 60e-9] [made_up_run 150e-9]] 27
} -returnCodes error -match glob -result {*no injection run at the highest settling current*}

# parameter file
test write-parameters {every name in the model's order} {
    set path [makeFile {} fitted.txt]
    model_fit::write_parameters $path [made_up_fit]
    set channel [open $path]
    set names [lmap line [split [string trim [read $channel]] \n] {lindex $line 0}]
    close $channel
    set names
} {gain_error injection_offset low_gain_change reset_current reset_exponent settling_capacitance capacitance_slope slope_factor divider_ratio divider_slope boost_step boost_slope settling_top leakage_current temperature}
test write-parameters-incomplete {} -body {
    model_fit::write_parameters [makeFile {} fitted.txt] {gain_error 0}
} -returnCodes error -match glob -result {no value for injection_offset}

# memory_error logs
test log-missing {} -body {
    agreement::read_run [file join $root tests cases no_such.log] 10e-9
} -returnCodes error -match glob -result {no log at*}
test log-short {a memory_error log without the model's measures} -body {
    agreement::read_run [file join $root tests cases memory_error.log] 10e-9
} -returnCodes error -match glob -result {*printed no stored_after_boost*}
test log-garbled {} -body {
    agreement::read_run [makeFile "iin = 1e-08\nstored = 1.1e-8nA\n" garbled.log] 10e-9
} -returnCodes error -match glob -result {value of stored is not a number*}
test log-other-current {a log made at another current} -body {
    set text {}
    dict for {name value} [made_up_run 25e-9] {
        append text "$name = $value\n"
    }
    agreement::read_run [makeFile $text other.log] 10e-9
} -returnCodes error -match glob -result {*read its input as 25e-9 A*}
test log-complete {} {
    set text {}
    dict for {name value} [made_up_run 25e-9] {
        append text "$name = $value\n"
    }
    close_to [dict get [agreement::read_run [makeFile $text run.log] 25e-9] stored] \
        [dict get [made_up_run 25e-9] stored]
} 1

cleanupTests
