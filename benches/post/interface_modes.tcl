source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set directory $env(SIGNOFF_DIR)
set tolerance 0.01
set tau [lindex [measure::read_table [file join $directory lowpass_tau.txt] 1] 0 0]
lassign [lindex [measure::read_table [file join $directory mode_changes.txt] 3] 0] gain_change iq_change overload_end

# gain and I/Q changes against the last window of their own run
foreach run {gain iq} change [list $gain_change $iq_change] {
    set rows [measure::read_table [file join $directory ${run}_cycles.txt] 2]
    set final [lindex $rows end 1]
    set result [measure::cycle_settling $rows $change $final $tolerance]
    set before [dict get $result before]
    set cycles [dict get $result cycles]
    puts "${run}_before_mv = [format %.4g [expr {1000.0 * $before}]]"
    puts "${run}_after_mv = [format %.4g [expr {1000.0 * $final}]]"
    set index 0
    foreach average [dict get $result after] {
        incr index
        puts "${run}_cycle${index}_error_pct = [format %.3g [expr {100.0 * ($average - $final) / $final}]]"
    }
    puts "${run}_mix_cycles = $cycles"
    # one LO cycle is 1 us
    puts "${run}_pins_1pct_us = [format %.3g [measure::pins_settle $before $final $tau $tolerance $cycles]]"
    set normal_$run $final
}

# Overload against the normal 40 mV average, which the gain run ends on. The
# pins' excursion is what the lowpass gathers from rest over the overload,
# and the first window, the IF amplifier's start, is left out of its mean.
set rows [measure::read_table [file join $directory overload_cycles.txt] 2]
set result [measure::cycle_settling $rows $overload_end $normal_gain $tolerance]
set sum 0.0
set count 0
foreach row [lrange $rows 1 end] {
    lassign $row end average
    if {$end <= $overload_end} {
        set sum [expr {$sum + $average}]
        incr count
    }
}
if {$count == 0} {
    error "interface_modes: no whole overload window after the first"
}
set overload [expr {$sum / $count}]
set cycles [dict get $result cycles]
set excursion [expr {($overload - $normal_gain) * (1.0 - exp(-$overload_end / $tau))}]
puts "overload_mix_mv = [format %.4g [expr {1000.0 * $overload}]]"
puts "normal_mix_mv = [format %.4g [expr {1000.0 * $normal_gain}]]"
set index 0
foreach average [dict get $result after] {
    incr index
    puts "overload_cycle${index}_error_pct = [format %.3g [expr {100.0 * ($average - $normal_gain) / $normal_gain}]]"
}
puts "overload_recovery_cycles = $cycles"
puts "overload_pins_1pct_us = [format %.3g [measure::pins_settle [expr {$normal_gain + $excursion}] $normal_gain $tau $tolerance $cycles]]"
