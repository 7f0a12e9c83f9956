# Wall time of each ngspice run of the last sign-off, from its deck and log
# files. Each run has one thread, so on an unloaded core this is its CPU time.
set root [lindex $argv 0]
if {$root eq "" || ![file isdirectory $root]} {
    puts stderr "run_times: no run folder '$root'"
    exit 1
}
set totals [dict create]
puts [format "%-12s %-24s %8s" bench run seconds]
foreach deck [lsort [glob -nocomplain -directory $root */*/run.sp]] {
    set folder [file dirname $deck]
    set log [file join $folder run.log]
    if {![file exists $log]} {
        puts stderr "run_times: $folder has no run.log"
        exit 1
    }
    set seconds [expr {[file mtime $log] - [file mtime $deck]}]
    set bench [file tail [file dirname $folder]]
    puts [format "%-12s %-24s %8d" $bench [file tail $folder] $seconds]
    dict incr totals $bench $seconds
}
if {[dict size $totals] == 0} {
    puts stderr "run_times: no runs under $root"
    exit 1
}
puts ""
dict for {bench seconds} $totals {
    puts [format "%-12s total %8d s" $bench $seconds]
}
