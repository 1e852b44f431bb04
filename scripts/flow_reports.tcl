# figures read from the stock flow's route reports and from the timing runs

namespace eval flow_reports {}
source [file join [file dirname [file normalize [info script]]] figures.tcl]

proc flow_reports::read_text {path} {
    return [figures::read_text $path report]
}

# The detailed router writes an empty report when the route is clean, so every line of a
# non-empty report must be one of its three entry lines.
proc flow_reports::drc_report_count {text} {
    set count 0
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+srcs: } $line] &&
                  ![regexp {^\s+bbox = \([-0-9., ]+\) - \([-0-9., ]+\) on Layer \S+$} $line]} {
            error "unparsed line $number of the route report: $line"
        }
    }
    return $count
}

# count of the router's last iteration, from a log that ends with a completed route
proc flow_reports::route_log_count {text} {
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$} $text]
    if {[llength $counts] == 0} {
        error "the route log gives no violation count"
    }
    if {![regexp -line {^\[INFO DRT-0198\] Complete detail routing\.} $text]} {
        error "the route log does not reach the end of detailed routing"
    }
    return [lindex $counts end]
}

proc flow_reports::route_violations {report_text log_text} {
    set reported [drc_report_count $report_text]
    set logged [route_log_count $log_text]
    if {$reported != $logged} {
        error "the route report lists $reported violations and the route log $logged"
    }
    return $reported
}

# worst slack of one kind (max for setup, min for hold) from report_worst_slack
proc flow_reports::worst_slack {text kind} {
    set values [regexp -all -inline -line "^worst slack $kind (\\S+)\\s*$" $text]
    if {[llength $values] != 2} {
        error "the timing log gives [expr {[llength $values] / 2}] worst $kind slacks, not one"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || abs($value) > 1e3} {
        error "worst $kind slack is not a finite time: $value"
    }
    return $value
}

# the corner's figure is the lower of its setup and hold slacks
proc flow_reports::corner_slack {text} {
    return [expr {min([worst_slack $text max], [worst_slack $text min])}]
}

# derate in percent, the smaller of the early and late margins
proc flow_reports::derate_pct {text} {
    if {![regexp -line {^derate early (\S+) late (\S+)\s*$} $text -> early late] ||
        ![string is double -strict $early] || ![string is double -strict $late]} {
        error "the timing log does not give the derate it applied"
    }
    return [expr {100.0 * min(1.0 - $early, $late - 1.0)}]
}

# check_setup must list nothing between its markers
proc flow_reports::setup_clean {text} {
    if {![regexp {check_setup begin\n(.*?)check_setup end} $text -> listed]} {
        error "the timing log has no check_setup section"
    }
    if {[string trim $listed] ne ""} {
        error "check_setup lists problems: [string trim $listed]"
    }
    return 1
}
