# stored-current parameters of the pixel model, fitted from memory_error runs

namespace eval model_fit {
    variable boltzmann 1.380649e-23
    variable electron_charge 1.602176634e-19

    # Only the products C n U_T and boost_step / (n U_T) reach the stored current, so the slope
    # factor cannot be told apart from the capacitance by current waveforms and is held here.
    variable slope_factor 1.3

    # names that the model's parameter file must hold, in its order
    variable names {gain_error injection_offset low_gain_change reset_current reset_exponent
        settling_capacitance capacitance_slope slope_factor divider_ratio divider_slope boost_step boost_slope
        settling_top leakage_current temperature}
}

proc model_fit::slope_voltage {temperature {factor {}}} {
    variable boltzmann
    variable electron_charge
    variable slope_factor
    if {$factor eq ""} {
        set factor $slope_factor
    }
    return [expr {$factor * $boltzmann * ($temperature + 273.15) / $electron_charge}]
}

# weak-inversion diode settling, 1 - I_A / I = (1 - I_A / I_0) exp(-t / tau); a negative
# duration runs it backwards
proc model_fit::settle {start target duration tau} {
    if {$start <= 0 || $target <= 0 || $tau <= 0} {
        error "settling needs positive currents and time constant: $start $target $tau"
    }
    set denominator [expr {1.0 - (1.0 - $target / $start) * exp(-$duration / $tau)}]
    if {$denominator <= 0} {
        error "no diode current [format %g $duration] s from [format %g $start] A"
    }
    return [expr {$target / $denominator}]
}

# time constant of a settling that passes through first and then second, duration apart
proc model_fit::time_constant {first second target duration} {
    set ratio [expr {(1.0 - $target / $second) / (1.0 - $target / $first)}]
    if {$duration <= 0 || $ratio <= 0 || $ratio >= 1} {
        error "no settling from [format %g $first] A to [format %g $second] A towards [format %g $target] A"
    }
    return [expr {-$duration / log($ratio)}]
}

# Where the storage settles, from three equally spaced currents: 1 / I relaxes exponentially
# towards 1 / I_final, with the same time constant as the current.
proc model_fit::final_current {first second third} {
    set y0 [expr {1.0 / $first}]
    set y1 [expr {1.0 / $second}]
    set y2 [expr {1.0 / $third}]
    set curvature [expr {$y0 + $y2 - 2.0 * $y1}]
    set ratio [expr {$y1 == $y0 ? 0.0 : ($y2 - $y1) / ($y1 - $y0)}]
    if {$curvature == 0 || $ratio <= 0 || $ratio >= 1} {
        error "no settling in [format {%g %g %g} $first $second $third] A"
    }
    return [expr {$curvature / ($y0 * $y2 - $y1 * $y1)}]
}

# least-squares line through points {x y ...}: returns slope and intercept
proc model_fit::line {points} {
    set count [expr {[llength $points] / 2}]
    if {$count < 2 || [llength $points] % 2} {
        error "a line needs at least two points: $points"
    }
    set sx 0.0
    set sy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
    }
    set mx [expr {$sx / $count}]
    set my [expr {$sy / $count}]
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
    }
    if {$sxx <= 0} {
        error "a line needs two different x values: $points"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$my - $slope * $mx}]]
}

# least-squares slope of the points {x y ...} through the fixed point (x0, y0)
proc model_fit::anchored_slope {points x0 y0} {
    set sxx 0.0
    set sxy 0.0
    foreach {x y} $points {
        set sxx [expr {$sxx + ($x - $x0) ** 2}]
        set sxy [expr {$sxy + ($x - $x0) * ($y - $y0)}]
    }
    if {$sxx <= 0} {
        error "a slope through [format %g $x0] needs a point elsewhere: $points"
    }
    return [expr {$sxy / $sxx}]
}

# samp2's step: a line in the input, whose slope changes by low_gain_change below settling_top
proc model_fit::samp2_step {gain_error injection_offset low_gain_change top current} {
    return [expr {$gain_error * $current + $injection_offset + $low_gain_change * min($current - $top, 0.0)}]
}

proc model_fit::mean {values} {
    if {![llength $values]} {
        error "no values to average"
    }
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return [expr {$total / [llength $values]}]
}

proc model_fit::value {run name} {
    if {![dict exists $run $name]} {
        error "the run at [dict get $run iin] A printed no $name"
    }
    return [dict get $run $name]
}

# Settling, boost and reset from one run whose reset leaves the storage above the input:
# the coarse step between the window after mreset's kick and samp1, the fine step between the
# windows after the boost and at 450 ns, the boost as the ratio across samp1 and the boost.
proc model_fit::settling_run {run temperature leakage} {
    set target [expr {[value $run iin] - $leakage}]
    set coarse [value $run stored_early_coarse]
    set at_samp1 [value $run stored_at_samp1]
    set after_boost [value $run stored_after_boost]
    set at_450 [value $run stored_at_450ns]
    set t_reset [value $run time_reset]
    set t_coarse [value $run time_early_coarse]
    set t_samp1 [value $run time_samp1]
    set t_at_samp1 [value $run time_at_samp1]
    set t_boost [value $run time_boost]
    set t_after_boost [value $run time_after_boost]
    set t_at_450 [value $run time_at_450ns]

    set tau_coarse [time_constant $coarse $at_samp1 $target [expr {$t_at_samp1 - $t_coarse}]]
    set tau_fine [time_constant $after_boost $at_450 $target [expr {$t_at_450 - $t_after_boost}]]
    set reset_level [settle $coarse $target [expr {$t_reset - $t_coarse}] $tau_coarse]

    set samp1_level [settle $at_samp1 $target [expr {$t_samp1 - $t_at_samp1}] $tau_coarse]
    set before_boost [settle $samp1_level $target [expr {$t_boost - $t_samp1}] $tau_fine]
    set boost_level [settle $after_boost $target [expr {$t_boost - $t_after_boost}] $tau_fine]

    return [dict create \
        iin [value $run iin] \
        reset_level $reset_level \
        settling_capacitance [expr {$tau_coarse * [value $run iin] / [slope_voltage $temperature]}] \
        divider_ratio [expr {$tau_coarse / $tau_fine}] \
        boost_step [expr {-[slope_voltage $temperature] * log($boost_level / $before_boost)}]]
}

# The leakage run's fine step, which has all but settled by 450 ns, gives where the storage
# settles. The settling runs give the capacitance, divider and boost, each as a line in the input,
# and the reset level as a line on logarithmic scales, referred to the highest of their currents.
# Every run gives samp2's step, stored less the current at 450 ns carried on to the samp2 edge. The
# step is a line in the input through the step at the highest settling current, with one slope
# fitted to the runs above it (gain error, injection offset) and another to the runs below it
# (low_gain_change, the difference of the two slopes): samp2's charge moves a storage in weak
# inversion by a share of its current and one in moderate inversion by less.
proc model_fit::fit {leakage_run settling_runs injection_runs temperature} {
    set leakage [expr {[value $leakage_run iin] - [final_current \
        [value $leakage_run stored_after_boost] [value $leakage_run stored_mid_fine] \
        [value $leakage_run stored_at_450ns]]}]
    set capacitances {}
    set ratios {}
    set boosts {}
    set resets {}
    foreach run $settling_runs {
        set one [settling_run $run $temperature $leakage]
        lappend capacitances [dict get $one iin] [dict get $one settling_capacitance]
        lappend ratios [dict get $one iin] [dict get $one divider_ratio]
        lappend boosts [dict get $one iin] [dict get $one boost_step]
        lappend resets [expr {log([dict get $one iin])}] [expr {log([dict get $one reset_level])}]
    }
    lassign [line $capacitances] capacitance_slope capacitance
    lassign [line $ratios] divider_slope divider
    lassign [line $boosts] boost_slope boost
    set top [tcl::mathfunc::max {*}[lmap {current value} $capacitances {set current}]]
    lassign [line $resets] reset_exponent reset_log
    set reset_current [expr {exp($reset_log + $reset_exponent * log($top))}]

    set steps {}
    foreach run $injection_runs {
        set target [value $run iin]
        set bounded [expr {min($target, $top)}]
        set tau_fine [expr {($capacitance + $capacitance_slope * $bounded) * [slope_voltage $temperature] \
            / (($divider + $divider_slope * $bounded) * $target)}]
        set at_edge [settle [value $run stored_at_450ns] [expr {$target - $leakage}] \
            [expr {[value $run time_samp2] - [value $run time_at_450ns]}] $tau_fine]
        lappend steps $target [expr {[value $run stored] - $at_edge}]
    }
    set above {}
    set below {}
    foreach {current step} $steps {
        if {$current == $top} {
            set top_step $step
        } elseif {$current > $top} {
            lappend above $current $step
        } else {
            lappend below $current $step
        }
    }
    if {![info exists top_step]} {
        error "no injection run at the highest settling current [format %g $top] A"
    }
    set gain_error [anchored_slope $above $top $top_step]
    set injection_offset [expr {$top_step - $gain_error * $top}]
    set low_gain_change [expr {[anchored_slope $below $top $top_step] - $gain_error}]

    variable slope_factor
    return [dict create \
        gain_error $gain_error \
        injection_offset $injection_offset \
        low_gain_change $low_gain_change \
        reset_current $reset_current \
        reset_exponent $reset_exponent \
        settling_capacitance $capacitance \
        capacitance_slope $capacitance_slope \
        slope_factor $slope_factor \
        divider_ratio $divider \
        divider_slope $divider_slope \
        boost_step $boost \
        boost_slope $boost_slope \
        settling_top $top \
        leakage_current $leakage \
        temperature $temperature]
}

# the model's equations, for the tests: stored current of one sample with the given phase times
proc model_fit::stored {parameters target t_reset t_samp1 t_boost t_samp2} {
    dict with parameters {}
    set slope [slope_voltage $temperature $slope_factor]
    set residue 0.0
    if {$settling_capacitance > 0} {
        set bounded [expr {min($target, $settling_top)}]
        set tau_coarse [expr {($settling_capacitance + $capacitance_slope * $bounded) * $slope / $target}]
        set tau_fine [expr {$tau_coarse / ($divider_ratio + $divider_slope * $bounded)}]
        set settled [expr {$target - $leakage_current}]
        set level [expr {$reset_current * ($target / $settling_top) ** $reset_exponent}]
        set level [settle $level $settled [expr {$t_samp1 - $t_reset}] $tau_coarse]
        set level [settle $level $settled [expr {$t_boost - $t_samp1}] $tau_fine]
        set level [expr {$level * exp(-($boost_step + $boost_slope * $bounded) / $slope)}]
        set level [settle $level $settled [expr {$t_samp2 - $t_boost}] $tau_fine]
        set residue [expr {$level - $target}]
    }
    return [expr {$target + [samp2_step $gain_error $injection_offset $low_gain_change $settling_top $target] \
        + $residue}]
}

proc model_fit::write_parameters {path parameters} {
    variable names
    set channel [open $path w]
    foreach name $names {
        if {![dict exists $parameters $name]} {
            close $channel
            error "no value for $name"
        }
        puts $channel [format "%s %.9e" $name [dict get $parameters $name]]
    }
    close $channel
}
