# one corner of the routed sequencer in OpenSTA; the caller sets odb, liberty, sdc, spef and derate

read_db $odb
read_liberty $liberty
read_sdc $sdc
read_spef $spef
set_propagated_clock [all_clocks]

set early [expr {1.0 - $derate}]
set late [expr {1.0 + $derate}]
set_timing_derate -early $early
set_timing_derate -late $late
puts "derate early $early late $late"

# unconstrained endpoints, missing clocks and loops, listed between the markers
puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay min_max -group_path_count 3 -digits 3
