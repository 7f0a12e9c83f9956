# The sequencer through the kit's stock OpenROAD flow at the slow and fast
# corners, from a clean build/flow; prints the flow's figures. With
# --read FOLDER it only reads the figures of a finished run in FOLDER.

proc read_text {path} {
  if {![file exists $path]} {
    error "missing $path"
  }
  set channel [open $path]
  set text [read $channel]
  close $channel
  return $text
}

# a plain decimal number, so that nan and inf never pass as figures
proc is_number {text} {
  return [regexp {^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $text]
}

proc json_number {text key} {
  if {![regexp "\"$key\":\\s*(\[^,\}\\s\]+)" $text -> value] || ![is_number $value]} {
    error "no number for $key"
  }
  return $value
}

proc flow_figures {work} {
  set reports [file join $work reports ihp-sg13g2 noaquad_sequencer base]
  set logs [file join $work logs ihp-sg13g2 noaquad_sequencer base]

  # slacks and counts written by timing.tcl at the end of the final report
  set figures {}
  foreach line [split [string trim [read_text [file join $reports 6_figures.txt]]] \n] {
    if {[llength $line] != 2 || ![is_number [lindex $line 1]]} {
      error "unreadable line in 6_figures.txt: $line"
    }
    dict set figures {*}$line
  }
  foreach name {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns
                clock_period_ns unconstrained_endpoints electrical_violations antenna_violations} {
    if {![dict exists $figures $name]} {
      error "$name missing from 6_figures.txt"
    }
  }
  if {![string is integer -strict [dict get $figures unconstrained_endpoints]]} {
    error "unconstrained endpoint count [dict get $figures unconstrained_endpoints] is not a count"
  }

  # detailed-route markers after the last iteration
  set markers [json_number [read_text [file join $logs 5_2_route.json]] detailedroute__route__drc_errors]
  if {![string is integer -strict $markers]} {
    error "marker count $markers is not a count"
  }

  set report [read_text [file join $logs 6_report.json]]
  dict set figures violations [expr {$markers + [dict get $figures electrical_violations]
    + [dict get $figures antenna_violations]}]
  dict set figures cell_area_um2 [json_number $report finish__design__instance__area__stdcell]
  dict set figures die_area_um2 [json_number $report finish__design__die__area]
  return $figures
}

# The count of unconstrained endpoints is printed in any case, the slacks
# only when every endpoint has a clock. An endpoint without one has no slack,
# and OpenSTA then reports its infinity (1e39 ns) as the worst slack, which
# would pass every slack row; no real path has a slack as large as the period.
proc report_figures {figures} {
  puts "violations = [dict get $figures violations]"
  puts "unconstrained_endpoints = [dict get $figures unconstrained_endpoints]"

  set errors {}
  set unconstrained [dict get $figures unconstrained_endpoints]
  if {$unconstrained != 0} {
    lappend errors "$unconstrained unconstrained endpoints"
  }
  set period [dict get $figures clock_period_ns]
  if {$period <= 0.0} {
    lappend errors "clock period $period ns"
  }
  set slacks {setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns}
  foreach name $slacks {
    set slack [dict get $figures $name]
    if {$slack >= $period} {
      lappend errors "$name [format %g $slack] is not below the clock period of $period ns"
    }
  }
  if {[llength $errors] > 0} {
    error "timing not constrained: [join $errors {; }]"
  }

  foreach name $slacks {
    puts "$name = [format %.3f [dict get $figures $name]]"
  }
  puts "cell area [format %.0f [dict get $figures cell_area_um2]] um2,\
    die [format %.0f [dict get $figures die_area_um2]] um2"
}

proc run_flow {root work} {
  global env
  if {![info exists env(FLOW_HOME)]} {
    error "FLOW_HOME is not set"
  }
  set env(TMPDIR) /tmp
  if {![info exists env(TERM)]} {
    set env(TERM) dumb
  }

  file delete -force $work
  file mkdir $work
  set log [file join $work flow.log]
  if {[catch {
    exec make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
      WORK_HOME=$work NUM_CORES=2 >& $log
  }]} {
    puts stderr [exec tail -n 30 $log]
    error "flow failed, log in $log"
  }
}

set root [file normalize [file join [file dirname [info script]] ..]]
if {[catch {
  if {[lindex $argv 0] eq "--read" && [llength $argv] == 2} {
    report_figures [flow_figures [lindex $argv 1]]
  } elseif {[llength $argv] == 0} {
    set work [file join $root build flow]
    run_flow $root $work
    report_figures [flow_figures $work]
  } else {
    error "usage: tclsh flow/run.tcl ?--read FOLDER?"
  }
} message]} {
  puts stderr $message
  exit 1
}
