source [file join [file dirname [info script]] .. scripts run_times.tcl]
source [file join [file dirname [info script]] harness.tcl]

# a run folder laid out as signoff leaves it, with chosen times
proc make_run {root bench run kind start seconds} {
    set folder [file join $root $bench $run]
    file mkdir $folder
    if {$kind eq "deck"} {
        set names {run.sp run.log}
    } else {
        set names {command.log.cmd command.log}
    }
    set times [list $start]
    if {$seconds ne ""} {
        lappend times [expr {$start + $seconds}]
    }
    foreach name $names time $times {
        if {$time eq ""} {
            continue
        }
        set channel [open [file join $folder $name] w]
        close $channel
        file mtime [file join $folder $name] $time
    }
}

set root [file join [pwd] build run_times_test]
file delete -force $root
set start 1700000000
make_run $root settling typ deck $start 300
make_run $root settling slow deck $start 500
make_run $root model fast command $start 120
make_run $root gain typ deck $start 7
file mkdir [file join $root settling typ spare]

set rows [run_times::collect $root]
check collect_count {[llength $rows] == 4}
check collect_command {[lsearch -exact $rows {model fast 120 command}] >= 0}
check collect_deck {[lsearch -exact $rows {settling slow 500 deck}] >= 0}
lassign [run_times::summary $rows] totals sum longest
check total_bench {[dict get $totals settling] == 800}
check total_sum {$sum == 927}
check longest_run {[lindex $longest 0] eq "settling" && [lindex $longest 2] == 500}

# the longest is picked whichever order the runs come in
lassign [run_times::summary [list {a x 10 deck} {b y 40 deck} {c z 20 deck}]] totals sum longest
check longest_middle {[lindex $longest 0] eq "b"}
lassign [run_times::summary [list {c z 20 deck} {b y 40 deck} {a x 10 deck}]] totals sum longest
check longest_reversed {[lindex $longest 0] eq "b"}

# broken folders
make_run $root detect typ deck $start ""
fails no_log {run_times::collect $root} "*has no run.log*"
file delete -force [file join $root detect]
make_run $root model typ command $start ""
fails no_command_log {run_times::collect $root} "*has no command.log*"
file delete -force [file join $root model typ]
make_run $root power typ deck $start -5
fails ended_first {run_times::collect $root} "*ended before*"
fails no_root {run_times::collect [file join $root missing]} "*no run folder*"
set empty [file join $root empty]
file mkdir [file join $empty bench run]
fails no_runs {run_times::collect $empty} "*no runs*"

file delete -force $root
finish run_times
