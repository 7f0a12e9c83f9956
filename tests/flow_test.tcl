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
check good_unconstrained {[string match "*unconstrained_endpoints = 0\n*" $output]}

# an unbound clock leaves every endpoint unconstrained, and OpenSTA reports
# 1e39 ns of slack; the run fails with the count and no slack
lassign [read_run [file join $cases flow_unbound_clock]] status output
check unbound_clock_fails {$status != 0 && [string match "*timing not constrained*" $output]}
check unbound_clock_count {[string match "*unconstrained_endpoints = 32\n*" $output]}
check unbound_clock_no_slack {![string match "*slack*ns = *" $output]}

# each cause alone: endpoints without a clock, a slack of 1e39 ns, a slack
# equal to the period
lassign [read_run [file join $cases flow_unconstrained]] status output
check unconstrained_fails {$status != 0 && [string match "*3 unconstrained endpoints*" $output]}
check unconstrained_count {[string match "*unconstrained_endpoints = 3\n*" $output]}
lassign [read_run [file join $cases flow_infinite_slack]] status output
check infinite_slack_fails {$status != 0 && [string match "*setup_slack_slow_ns 1e+39 is not below*" $output]}
lassign [read_run [file join $cases flow_slack_at_period]] status output
check slack_at_period_fails {$status != 0 && [string match "*setup_slack_fast_ns 10 is not below*" $output]}

# broken runs print no figure and exit non-zero
foreach case {flow_garbled flow_short flow_no_route flow_route_garbled flow_no_such_run flow_no_clock
    flow_unconstrained_garbled} {
  lassign [read_run [file join $cases $case]] status output
  check ${case}_fails {$status != 0 && ![string match "* = *" $output]}
}

puts ""
if {[llength $failures] > 0} {
  puts "failed: [join $failures {, }]"
}
finish flow
