# Slacks come from the platform's Liberty in $FLOW_HOME/platforms/ihp-sg13g2/lib
# (sg13g2_stdcell_slow_1p08V_125C and sg13g2_stdcell_fast_1p32V_m40C), an
# older revision than the kit's own set in libs.ref/sg13g2_stdcell/lib, on the
# routed design with the parasitics that this stage extracted.

set figures [open $::env(REPORTS_DIR)/6_figures.txt w]

foreach corner {slow fast} {
  puts $figures "setup_slack_${corner}_ns [sta::worst_slack -corner $corner -max]"
  puts $figures "hold_slack_${corner}_ns [sta::worst_slack -corner $corner -min]"
}

# the shortest clock period, left out when no clock is defined
set periods {}
foreach clock [all_clocks] {
  lappend periods [get_property $clock period]
}
if {[llength $periods] > 0} {
  puts $figures "clock_period_ns [tcl::mathfunc::min {*}$periods]"
}

# check_setup -unconstrained_endpoints prints the pins without returning
# them; its command returns one list, the message and then each pin
set unconstrained 0
foreach check [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  incr unconstrained [expr {[llength $check] - 1}]
}
puts $figures "unconstrained_endpoints $unconstrained"

puts $figures "electrical_violations [expr {[sta::max_slew_violation_count]
  + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts $figures "antenna_violations [check_antennas]"
close $figures
