source [file join [file dirname [info script]] harness.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# exit status and output of the flow script reading a finished run
proc read_run {folder} {
  global root
  set status [catch {exec tclsh [file join $root flow run.tcl] --read $folder 2>@1} output]
  return [list $status $output]
}

# known figures: 2 route markers, 1 electrical and 4 antenna violations
lassign [read_run [file join $cases flow_good]] status output
check good_status {$status == 0}
check good_violations {[string match "*violations = 7\n*" $output]}
check good_setup_slow {[string match "*setup_slack_slow_ns = 6.500\n*" $output]}
check good_hold_slow {[string match "*hold_slack_slow_ns = -0.250\n*" $output]}
check good_setup_fast {[string match "*setup_slack_fast_ns = 7.250\n*" $output]}
check good_hold_fast {[string match "*hold_slack_fast_ns = 0.125\n*" $output]}

# broken runs print no figure and exit non-zero
foreach case {flow_garbled flow_short flow_no_route flow_route_garbled flow_no_such_run} {
  lassign [read_run [file join $cases $case]] status output
  check ${case}_fails {$status != 0 && ![string match "* = *" $output]}
}

puts ""
if {[llength $failures] > 0} {
  puts "failed: [join $failures {, }]"
}
finish flow
