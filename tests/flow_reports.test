package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts flow_reports.tcl]

# route report and log in the router's own format
set two_violations "violation type: Metal Spacing
\tsrcs: net:_137_ net:net28
\tbbox = (19.3350, 28.5050) - (19.4050, 28.6150) on Layer met1
violation type: Short
\tsrcs: net:tick\\\[4\\\] net:VSS
\tbbox = (19.2500, 20.1150) - (19.2550, 20.3450) on Layer met2
"
set route_log_two "\[INFO DRT-0199\]   Number of violations = 83.
\[INFO DRT-0195\] Start 1st optimization iteration.
\[INFO DRT-0199\]   Number of violations = 2.
\[INFO DRT-0198\] Complete detail routing.
Total wire length = 4423 um.
"
set route_log_clean [string map {"= 2." "= 0."} $route_log_two]

test drc-count {two entries} {flow_reports::drc_report_count $two_violations} 2
test drc-clean {the router leaves the report empty on a clean route} {flow_reports::drc_report_count ""} 0
test drc-garbled {a line of no known form fails} -body {
    flow_reports::drc_report_count "$two_violations\ntotal 7 violations\n"
} -returnCodes error -match glob -result {unparsed line 8*}
test drc-cut-bbox {a cut-off box line fails} -body {
    flow_reports::drc_report_count "violation type: Short\n\tbbox = (19.3350, 28.5050) - (19.40"
} -returnCodes error -match glob -result {unparsed line 2*}

test log-last {the last iteration counts, not the first} {flow_reports::route_log_count $route_log_two} 2
test log-no-count {} -body {
    flow_reports::route_log_count "\[INFO DRT-0198\] Complete detail routing.\n"
} -returnCodes error -match glob -result {*no violation count*}
test log-unfinished {a route log cut before the end fails} -body {
    flow_reports::route_log_count "\[INFO DRT-0199\]   Number of violations = 0.\n"
} -returnCodes error -match glob -result {*does not reach the end*}

test route-agree {} {flow_reports::route_violations $two_violations $route_log_two} 2
test route-clean {} {flow_reports::route_violations "" $route_log_clean} 0
test route-disagree {an empty report against a log with violations fails} -body {
    flow_reports::route_violations "" $route_log_two
} -returnCodes error -match glob -result {*lists 0 violations and the route log 2*}
test route-missing {a missing report fails} -body {
    flow_reports::read_text [file join [temporaryDirectory] no_such_5_route_drc.rpt]
} -returnCodes error -match glob -result {no report at *}

# timing log in OpenSTA's format
set timing "derate early 0.95 late 1.05
worst slack max 15.0027
worst slack min 0.9738
"
test slack-setup {} {flow_reports::worst_slack $timing max} 15.0027
test slack-hold {} {flow_reports::worst_slack $timing min} 0.9738
test slack-worst-hold {the lower of the two, hold lower} {flow_reports::corner_slack $timing} 0.9738
test slack-worst-setup {the lower of the two, setup lower} {
    flow_reports::corner_slack "worst slack max -0.2500\nworst slack min 0.9738\n"
} -0.25
test slack-negative-hold {} {
    flow_reports::corner_slack "worst slack max 15.0027\nworst slack min -0.0310\n"
} -0.031
test slack-missing {} -body {
    flow_reports::corner_slack "worst slack max 15.0027\n"
} -returnCodes error -match glob -result {*0 worst min slacks*}
test slack-twice {two values for one kind fail} -body {
    flow_reports::worst_slack "worst slack max 1.0\nworst slack max 2.0\n" max
} -returnCodes error -match glob -result {*2 worst max slacks*}
test slack-unconstrained {no constrained path gives no figure} -body {
    flow_reports::worst_slack "worst slack max INF\n" max
} -returnCodes error -match glob -result {*not a finite time*}
test slack-huge {} -body {
    flow_reports::worst_slack "worst slack max 1e+30\n" max
} -returnCodes error -match glob -result {*not a finite time*}

test derate-pct {} {format %.2f [flow_reports::derate_pct $timing]} 5.00
test derate-uneven {the smaller margin counts, in both orders} {
    list [format %.2f [flow_reports::derate_pct "derate early 0.97 late 1.05\n"]] \
         [format %.2f [flow_reports::derate_pct "derate early 0.95 late 1.02\n"]]
} {3.00 2.00}
test derate-missing {} -body {
    flow_reports::derate_pct "worst slack max 15.0027\n"
} -returnCodes error -match glob -result {*does not give the derate*}

test setup-clean {} {
    flow_reports::setup_clean "derate early 0.95 late 1.05\ncheck_setup begin\ncheck_setup end\n"
} 1
test setup-unconstrained {} -body {
    flow_reports::setup_clean "check_setup begin\nWarning: There are 2 unconstrained endpoints.\ncheck_setup end\n"
} -returnCodes error -match glob -result {*2 unconstrained endpoints*}
test setup-missing {a log without the section fails} -body {
    flow_reports::setup_clean $timing
} -returnCodes error -match glob -result {*no check_setup section*}

cleanupTests
