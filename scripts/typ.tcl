# Runs every bench of a configuration at the typical corner, one at a time,
# and prints the rows of all of them as one table.
set config [lindex $argv 0]
if {$config eq "" || ![file readable $config]} {
    puts stderr "typ: no configuration '$config'"
    exit 1
}
set name [file rootname [file tail $config]]

# bench names in the order of the configuration
set benches {}
set inside 0
set channel [open $config]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
        set inside [expr {$table eq "bench"}]
    } elseif {$inside && [regexp {^\s*name\s*=\s*"([^"]+)"} $line -> bench]} {
        lappend benches $bench
    }
}
close $channel
if {[llength $benches] == 0} {
    puts stderr "typ: $config lists no bench"
    exit 1
}

set rows {}
set count 0
set started [clock seconds]
foreach bench $benches {
    incr count
    set begin [clock seconds]
    if {[catch {exec signoff sim $config $bench --corner typ --samples 0 2>@1} output]} {
        puts $output
        puts stderr "typ: $bench failed"
        exit 1
    }
    set table [file join build signoff $name.sim.$bench spec table.md]
    if {![file readable $table]} {
        puts $output
        puts stderr "typ: $bench left no $table"
        exit 1
    }
    set channel [open $table]
    set lines [lrange [split [string trim [read $channel]] \n] 2 end]
    close $channel
    if {[llength $lines] == 0} {
        puts stderr "typ: $bench gave no row"
        exit 1
    }
    lappend rows {*}$lines
    puts [format "typ: %-11s %3d s  (%d of %d)" $bench [expr {[clock seconds] - $begin}] $count [llength $benches]]
}

puts ""
puts "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
puts "|---|---|---|---|---|---|---|---|"
foreach line $rows {
    puts $line
}
puts ""
puts "typ: [llength $benches] benches in [expr {[clock seconds] - $started}] s"
