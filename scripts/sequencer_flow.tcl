# rtl/sequencer.sv through the stock OpenROAD flow, then each corner timed on its own

source [file join [file dirname [file normalize [info script]]] flow_reports.tcl]

proc fail {message} {
    puts stderr "sequencer_flow: $message"
    exit 1
}

set root [pwd]
set work [file join $root build sequencer_flow]
set results [file join $work results sky130hd sequencer base]
set reports [file join $work reports sky130hd sequencer base]
set logs [file join $work logs sky130hd sequencer base]
set derate 0.05

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)]} {
        fail "$name is not set"
    }
}
set kit_lib [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set corners [list \
    slow [file join $kit_lib sky130_fd_sc_hd__ss_100C_1v60.lib] \
    fast [file join $kit_lib sky130_fd_sc_hd__ff_n40C_1v95.lib]]

# flow configuration
file delete -force $work
file mkdir $work
set config [open [file join $work config.mk] w]
puts $config "export DESIGN_NAME = sequencer
export PLATFORM = sky130hd
export VERILOG_FILES = [file join $root rtl sequencer.sv]
export SDC_FILE = [file join $root rtl sequencer.sdc]
export SYNTH_HDL_FRONTEND = slang
export CORE_UTILIZATION = 40
export CORNERS = slow fast
export SLOW_LIB_FILES = [dict get $corners slow]
export FAST_LIB_FILES = [dict get $corners fast]
export HOLD_SLACK_MARGIN = 0.1"
close $config

# stock flow
set env(WORK_HOME) $work
set env(TMPDIR) /tmp
set env(NUM_CORES) 2
set start [clock seconds]
if {[catch {exec make -f [file join $env(FLOW_HOME) Makefile] DESIGN_CONFIG=[file join $work config.mk] \
                >& [file join $work flow.log]}]} {
    fail "the flow stopped, see [file join $work flow.log]"
}
puts "flow finished in [expr {[clock seconds] - $start}] s"

# route violations
if {[catch {
    set violations [flow_reports::route_violations \
        [flow_reports::read_text [file join $reports 5_route_drc.rpt]] \
        [flow_reports::read_text [file join $logs 5_2_route.log]]]
} message]} {
    fail $message
}

# timing, one corner's Liberty at a time
foreach {corner liberty} $corners {
    set script [file join $work sta_$corner.tcl]
    set channel [open $script w]
    puts $channel [list set odb [file join $results 6_final.odb]]
    puts $channel [list set liberty $liberty]
    puts $channel [list set sdc [file join $root rtl sequencer.sdc]]
    puts $channel [list set spef [file join $results 6_final.spef]]
    puts $channel [list set derate $derate]
    puts $channel [list source [file join $root scripts sequencer_sta.tcl]]
    close $channel
    set log [file join $work sta_$corner.log]
    if {[catch {exec openroad -exit -no_init -no_splash -threads 2 $script >& $log}]} {
        fail "timing at the $corner corner stopped, see $log"
    }
    if {[catch {
        set text [flow_reports::read_text $log]
        flow_reports::setup_clean $text
        set slack($corner) [flow_reports::corner_slack $text]
        set applied($corner) [flow_reports::derate_pct $text]
        puts "$corner corner: setup [flow_reports::worst_slack $text max] ns,\
              hold [flow_reports::worst_slack $text min] ns"
    } message]} {
        fail "$corner corner: $message"
    }
}

puts "route_violations = $violations"
puts "worst_slack_slow_ns = $slack(slow)"
puts "worst_slack_fast_ns = $slack(fast)"
puts "derate_pct = [format %.2f [expr {min($applied(slow), $applied(fast))}]]"
