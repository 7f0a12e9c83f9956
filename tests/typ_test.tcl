source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] .. scripts typ.tcl]
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
cd $root

# bench names in order, and none outside [[bench]]
check benches {[typ::benches [file join $cases typ_two.toml]] eq {sequencer sequencer_reset}}
check benches_config {[lrange [typ::benches signoff/noaquad.toml] 0 1] eq {settling settling_45}}
fails benches_none {typ::benches [file join $cases typ_no_bench.toml]} "*lists no bench"
fails benches_missing {typ::benches [file join $cases no_such.toml]} "*no such file*"

# rows of a table, and which of them are met
set rows [typ::table_rows [file join $cases typ_table_good.md]]
check table_rows {[llength $rows] == 3}
check row_met {[typ::row_met [lindex $rows 0]]}
check row_met_schematic {[typ::row_met [lindex $rows 1]]}
check row_missed {![typ::row_met [lindex $rows 2]]}
check row_not_measured {![typ::row_met "| a | at most 0 |  |  |  |  |  | not measured |"]}
fails table_header_only {typ::table_rows [file join $cases typ_table_header.md]} "*holds no row"
fails table_garbled {typ::table_rows [file join $cases typ_table_garbled.md]} "unreadable row*"
fails table_not_a_table {typ::table_rows [file join $cases table_good.txt]} "*is not a table of rows"
fails table_missing {typ::table_rows [file join $cases no_such.md]} "*no such file*"

# two short benches, the first of which cannot build: the second still
# runs, both rows are printed, and the exit status is 1
set status [catch {exec tclsh scripts/typ.tcl [file join $cases typ_two.toml] 2>@1} output]
check run_status {$status != 0}
check run_first {[string match "*typ: sequencer started (1 of 2)\n*typ: sequencer ended in * s, failed: *" $output]}
check run_second {[regexp {typ: sequencer_reset started \(2 of 2\)\ntyp: sequencer_reset ended in \d+ s\n} $output]}
check run_table {[string match "*| Row |*| not measured |\n| outputs that are unknown after reset*| met |\n*" $output]}
check run_failed {[string match "*typ: 1 failed: sequencer\n*" $output]}

puts ""
finish typ
