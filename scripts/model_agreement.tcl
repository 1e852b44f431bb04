# usage: tclsh scripts/model_agreement.tcl, as a command bench (SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_TEMP set)

namespace eval agreement {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # 10 nA is the figure; the fit never reads that run
    variable figure_current 10e-9
    variable leakage_run 60e-9
    variable settling_currents {15e-9 25e-9}
    variable injection_currents {15e-9 25e-9 60e-9 150e-9 350e-9}
}

source [file join $agreement::root scripts figures.tcl]
source [file join $agreement::root scripts model_fit.tcl]

proc agreement::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc agreement::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc agreement::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# storage current early in the coarse step and the centre of every averaging window
proc agreement::extra_measures {} {
    return {
let coarse_from = t_reset + 25n
let coarse_to = t_reset + 30n
meas tran i_coarse avg imem from=coarse_from to=coarse_to
let time_early_coarse = (coarse_from + coarse_to) / 2
let time_at_samp1 = (samp1_from + samp1_to) / 2
let time_after_boost = (boost_from + boost_to) / 2
let time_at_450ns = (samp2_from + samp2_to) / 2
let time_mid_coarse = (time_early_coarse + time_at_samp1) / 2
let time_mid_fine = (time_after_boost + time_at_450ns) / 2
let mid_coarse_from = time_mid_coarse - 2.5n
let mid_coarse_to = time_mid_coarse + 2.5n
let mid_fine_from = time_mid_fine - 2.5n
let mid_fine_to = time_mid_fine + 2.5n
meas tran i_mid_coarse avg imem from=mid_coarse_from to=mid_coarse_to
meas tran i_mid_fine avg imem from=mid_fine_from to=mid_fine_to
echo "stored_mid_coarse = $&i_mid_coarse"
echo "stored_mid_fine = $&i_mid_fine"
echo "time_mid_coarse = $&time_mid_coarse"
echo "time_mid_fine = $&time_mid_fine"
echo "stored_early_coarse = $&i_coarse"
echo "time_reset = $&t_reset"
echo "time_early_coarse = $&time_early_coarse"
echo "time_samp1 = $&t_samp1"
echo "time_at_samp1 = $&time_at_samp1"
echo "time_boost = $&t_boost"
echo "time_after_boost = $&time_after_boost"
echo "time_samp2 = $&t_samp2"
echo "time_at_450ns = $&time_at_450ns"
}
}

# The memory_error deck with the signoff header and netlist in place of its own includes.
# Its $ROOT includes are copied into the run folder with the path filled in, and the kit
# buffer and the pixel come from the netlist, which holds them extracted. An extracted pixel is
# flat, so a probe into one of its leaves names the leaf's net as extraction does (xmemory_g).
proc agreement::deck {directory current} {
    variable root
    set source [file join $root benches memory_error.sp]
    set text [read_text $source]
    if {[regexp -line {^\* pixel, extracted} [read_text [environment SIGNOFF_NETLIST]]]} {
        regsub -all {xdut\.(x[a-z_]+)\.} $text {xdut.\1_} text
    }
    set lines [split $text \n]
    set title [lindex $lines 0]
    set body {}
    set measured 0
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\$ROOT/(build/kit/buffers|pixel/pixel)\.spice\s*$} $line]} {
            continue
        }
        if {[regexp {^\.include\s+\$ROOT/(\S+)\s*$} $line -> path]} {
            set copy [file join $directory [file tail $path]]
            write_text $copy [string map [list {$ROOT} $root] [read_text [file join $root $path]]]
            lappend body ".include $copy"
            continue
        }
        if {[string first {$ROOT} $line] >= 0} {
            error "memory_error.sp line with an unhandled \$ROOT: $line"
        }
        if {[string trim $line] eq ".endc"} {
            lappend body {*}[split [string trim [extra_measures]] \n]
            set measured 1
        }
        lappend body $line
    }
    if {!$measured} {
        error "memory_error.sp has no .endc"
    }
    set header [list $title \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".param iin=$current"]
    return [join [concat $header $body] \n]
}

proc agreement::read_run {log current} {
    set values [figures::read_values $log]
    foreach name {iin stored stored_at_samp1 stored_after_boost stored_at_450ns stored_early_coarse
            stored_mid_fine time_reset time_early_coarse time_samp1 time_at_samp1 time_boost time_after_boost
            time_samp2 time_at_450ns} {
        figures::value $values $name
    }
    if {abs([dict get $values iin] - $current) > 1e-3 * $current} {
        error "the run for $current A read its input as [dict get $values iin] A"
    }
    return $values
}

proc agreement::simulate {directory current} {
    set name [format "memory_%.0fna" [expr {$current * 1e9}]]
    set deck [file join $directory $name.sp]
    set log [file join $directory $name.log]
    write_text $deck [deck $directory $current]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "ngspice failed on $name.sp: $message (see $log)"
    }
    return [read_run $log $current]
}

proc agreement::model_stored {directory parameters current} {
    variable root
    set bench [file join $directory stored_current_bench.vvp]
    if {![file exists $bench]} {
        set sources [list [file join $root model stored_current_bench.sv] \
            [file join $root model pixel_model.sv] [file join $root rtl sequencer.sv]]
        if {[catch {exec iverilog -g2012 -I [file join $root model] -o $bench {*}$sources \
                > [file join $directory iverilog.log] 2>@1} message]} {
            error "iverilog failed: $message"
        }
    }
    if {[catch {exec vvp -n $bench +parameters=$parameters +iin=$current 2>@1} output]} {
        error "the model bench failed: $output"
    }
    if {![regexp -line {^stored = (\S+)$} $output -> stored] || ![string is double -strict $stored]} {
        error "the model bench printed no stored current: $output"
    }
    return $stored
}

proc agreement::main {} {
    variable figure_current
    variable leakage_run
    variable settling_currents
    variable injection_currents
    set directory [environment SIGNOFF_DIR]
    environment SIGNOFF_HEADER
    environment SIGNOFF_NETLIST
    set temperature [environment SIGNOFF_TEMP]

    # ngspice one run at a time
    set runs [dict create]
    foreach current [lsort -real -unique [concat $figure_current $leakage_run $settling_currents \
            $injection_currents]] {
        dict set runs $current [simulate $directory $current]
    }

    set settling {}
    foreach current $settling_currents {
        lappend settling [dict get $runs $current]
    }
    set injection {}
    foreach current $injection_currents {
        lappend injection [dict get $runs $current]
    }
    set parameters [model_fit::fit [dict get $runs $leakage_run] $settling $injection $temperature]
    set file [file join $directory model_parameters.txt]
    model_fit::write_parameters $file $parameters

    set transistors [dict get $runs $figure_current stored]
    set model [model_stored $directory $file $figure_current]
    set delta [expr {abs(($model - $figure_current) - ($transistors - $figure_current))}]

    dict with parameters {}
    foreach {name value} [list \
            delta_na [expr {$delta * 1e9}] \
            transistor_stored_na [expr {$transistors * 1e9}] \
            model_stored_na [expr {$model * 1e9}] \
            gain_error_pct [expr {$gain_error * 100}] \
            injection_offset_na [expr {$injection_offset * 1e9}] \
            low_gain_change_pct [expr {$low_gain_change * 100}] \
            reset_current_na [expr {$reset_current * 1e9}] \
            reset_exponent [expr {$reset_exponent}] \
            settling_capacitance_ff [expr {$settling_capacitance * 1e15}] \
            capacitance_slope_ff_per_na [expr {$capacitance_slope * 1e15 * 1e-9}] \
            divider_ratio_pct [expr {$divider_ratio * 100}] \
            divider_slope_pct_per_na [expr {$divider_slope * 100 * 1e-9}] \
            boost_step_mv [expr {$boost_step * 1e3}] \
            boost_slope_mv_per_na [expr {$boost_slope * 1e3 * 1e-9}] \
            settling_top_na [expr {$settling_top * 1e9}] \
            leakage_current_na [expr {$leakage_current * 1e9}]] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {agreement::main} message]} {
        puts stderr "model_agreement: $message"
        exit 1
    }
}
