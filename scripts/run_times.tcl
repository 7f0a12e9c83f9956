# Wall time of each run of a signoff run folder, decks and command benches
# alike. Each ngspice run has one thread, so on an unloaded core a deck's
# wall time is its CPU time; the model bench runs two ngspice at once.
namespace eval run_times {}

# one row {bench run seconds kind} for every run folder under root
proc run_times::collect {root} {
    if {$root eq "" || ![file isdirectory $root]} {
        error "run_times: no run folder '$root'"
    }
    set rows {}
    foreach folder [lsort [glob -nocomplain -types d -directory $root */*]] {
        set bench [file tail [file dirname $folder]]
        set run [file tail $folder]
        if {[file exists [file join $folder run.sp]]} {
            set kind deck
            set start [file join $folder run.sp]
            set end [file join $folder run.log]
        } elseif {[file exists [file join $folder command.log.cmd]]} {
            set kind command
            set start [file join $folder command.log.cmd]
            set end [file join $folder command.log]
        } else {
            continue
        }
        if {![file exists $end]} {
            error "run_times: $folder has no [file tail $end]"
        }
        set seconds [expr {[file mtime $end] - [file mtime $start]}]
        if {$seconds < 0} {
            error "run_times: $folder ended before it started"
        }
        lappend rows [list $bench $run $seconds $kind]
    }
    if {[llength $rows] == 0} {
        error "run_times: no runs under $root"
    }
    return $rows
}

# bench totals in the order first met, then the sum and the longest run
proc run_times::summary {rows} {
    set totals [dict create]
    set sum 0
    set longest {}
    foreach row $rows {
        lassign $row bench run seconds
        dict incr totals $bench $seconds
        incr sum $seconds
        if {$longest eq "" || $seconds > [lindex $longest 2]} {
            set longest $row
        }
    }
    return [list $totals $sum $longest]
}

# several run folders (build/signoff/NAME/spec) give one table, each bench
# named NAME:BENCH
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "run_times: no run folder given"
        exit 1
    }
    set rows {}
    foreach root $argv {
        if {[catch {run_times::collect $root} found]} {
            puts stderr $found
            exit 1
        }
        if {[llength $argv] > 1} {
            set config [file tail [file dirname [file normalize $root]]]
            set named {}
            foreach row $found {
                lset row 0 $config:[lindex $row 0]
                lappend named $row
            }
            set found $named
        }
        lappend rows {*}$found
    }
    puts [format "%-22s %-24s %-8s %8s" bench run kind seconds]
    foreach row $rows {
        lassign $row bench run seconds kind
        puts [format "%-22s %-24s %-8s %8d" $bench $run $kind $seconds]
    }
    lassign [run_times::summary $rows] totals sum longest
    puts ""
    dict for {bench seconds} $totals {
        puts [format "%-22s total %8d s" $bench $seconds]
    }
    puts [format "%-22s total %8d s (%.1f min)" "all runs" $sum [expr {$sum / 60.0}]]
    puts [format "%-22s %s %s, %d s" "longest run" {*}[lrange $longest 0 2]]
}
