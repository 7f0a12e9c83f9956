# Runs every bench of a configuration at the typical corner, one at a time,
# rows with samples over their own samples, and prints the rows of all of
# them as one table. A bench that fails or misses a row does not stop the
# run; the exit status is 1 if any did.

namespace eval typ {}

proc typ::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# bench names in the order of the configuration
proc typ::benches {config} {
    set benches {}
    set inside 0
    foreach line [split [typ::read_text $config] \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
            set inside [expr {$table eq "bench"}]
        } elseif {[regexp {^\s*\[} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> bench]} {
            lappend benches $bench
        }
    }
    if {[llength $benches] == 0} {
        error "$config lists no bench"
    }
    return $benches
}

# the rows of a bench's table.md, each line as written
proc typ::table_rows {path} {
    set lines [split [string trim [typ::read_text $path]] \n]
    if {[llength $lines] < 2 || ![string match "| Row |*" [lindex $lines 0]]
            || ![string match "|---|*" [lindex $lines 1]]} {
        error "$path is not a table of rows"
    }
    set rows [lrange $lines 2 end]
    foreach row $rows {
        if {[llength [split $row |]] != 10} {
            error "unreadable row in $path: $row"
        }
    }
    if {[llength $rows] == 0} {
        error "$path holds no row"
    }
    return $rows
}

# a row counts as met when its status starts with "met"
proc typ::row_met {row} {
    return [string match "met*" [string trim [lindex [split $row |] 8]]]
}

proc typ::run {config cores} {
    set benches [typ::benches $config]
    set rows {}
    set failed {}
    set count 0
    set started [clock seconds]
    foreach bench $benches {
        incr count
        set begin [clock seconds]
        puts [format "typ: %s started (%d of %d)" $bench $count [llength $benches]]
        flush stdout
        set out [file join build typ $bench]
        set status [catch {exec signoff sim $config $bench --corner typ -j $cores --out $out 2>@1} output]
        set problem ""
        if {[catch {typ::table_rows [file join $out spec table.md]} bench_rows]} {
            set problem "no row ($bench_rows)"
            set bench_rows {}
        } elseif {$status != 0} {
            set problem "signoff sim exited with an error"
        }
        set missed 0
        foreach row $bench_rows {
            if {![typ::row_met $row]} {
                incr missed
            }
        }
        if {$problem eq "" && $missed > 0} {
            set problem "$missed rows not met"
        }
        lappend rows {*}$bench_rows
        set seconds [expr {[clock seconds] - $begin}]
        if {$problem eq ""} {
            puts [format "typ: %s ended in %d s" $bench $seconds]
        } else {
            puts [regsub {\n?child process exited abnormally$} $output {}]
            puts [format "typ: %s ended in %d s, failed: %s" $bench $seconds $problem]
            lappend failed $bench
        }
        flush stdout
    }

    puts ""
    puts "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
    puts "|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        puts $row
    }
    puts ""
    puts "typ: [llength $benches] benches in [expr {[clock seconds] - $started}] s"
    if {[llength $failed] > 0} {
        puts "typ: [llength $failed] failed: [join $failed {, }]"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set config [lindex $argv 0]
    if {[llength $argv] != 1 || ![file readable $config]} {
        puts stderr "usage: tclsh scripts/typ.tcl CONFIG"
        exit 1
    }
    # two cores, the most that a bench may take on this machine
    if {[catch {typ::run $config 2} status]} {
        puts stderr "typ: $status"
        exit 1
    }
    exit $status
}
