source [file join [file dirname [info script]] .. .. scripts measure.tcl]

# The common modes must settle, and settle near vcm: an output pinned at a
# rail is settled too, so it is caught by the distance to vcm. A latched
# first stage leaves the common modes at vcm, so the differential outputs
# must also end near zero with no input. Each trace is averaged over one LO
# period first, because the mixer kicks the IF outputs at every LO edge.
set ramp_end 10e-6
set tolerance 0.010
set window 2e-6
set period 1e-6
set near_vcm 0.020
set near_zero 0.020
set worst 0.0
set lp_loaded {}
set lp_unloaded {}

# the runs to read are named on the command line: gain codes, or unloaded
if {[llength $argv] == 0} {
    error "startup: no runs named"
}
foreach case $argv {
    switch -- $case {
        0 - 3 {set label code$case}
        unloaded {set label code0_unloaded}
        default {error "startup: unknown run $case"}
    }
    set rows [measure::read_table [file join $env(SIGNOFF_DIR) startup_$case.txt] 6]
    set reference [dict get [measure::settle_time [measure::moving_average [lmap row $rows {list [lindex $row 0] [lindex $row 3]}] $period] $ramp_end $tolerance $window] final]
    puts "startup_${label}_vcm_v = [format %.4f $reference]"
    foreach column {1 2} name {ifamp lpf} {
        set result [measure::settle_time [measure::moving_average [lmap row $rows {list [lindex $row 0] [lindex $row $column]}] $period] $ramp_end $tolerance $window]
        set settle [dict get $result settle]
        set distance [expr {[dict get $result final] - $reference}]
        puts "startup_${name}_${label}_cm_offset_mv = [format %.4g [expr {1000.0 * $distance}]]"
        if {abs($distance) > $near_vcm} {
            set settle [expr {[lindex $rows end 0] - $ramp_end}]
            puts "startup: $name output common mode ends [format %.1f [expr {1000.0 * $distance}]] mV from vcm at $label, counted as never settled"
        }
        set worst [expr {max($worst, $settle)}]
        if {$name eq "lpf"} {
            if {$case eq "unloaded"} {
                lappend lp_unloaded [expr {1000.0 * $distance}]
            } else {
                lappend lp_loaded [expr {1000.0 * $distance}]
            }
        }
    }
    foreach column {4 5} name {ifamp lpf} {
        set result [measure::settle_time [measure::moving_average [lmap row $rows {list [lindex $row 0] [lindex $row $column]}] $period] $ramp_end $tolerance $window]
        set final [dict get $result final]
        puts "startup_${name}_${label}_dm_mv = [format %.4g [expr {1000.0 * $final}]]"
        if {abs($final) > $near_zero} {
            set worst [expr {max($worst, [lindex $rows end 0] - $ramp_end)}]
            puts "startup: $name differential output ends [format %.1f [expr {1000.0 * $final}]] mV from zero at $label, counted as never settled"
        }
    }
}

# ota_lp's output common mode against vcm, with the bench's load or without it
if {[llength $lp_loaded] > 0} {
    puts "lp_cm_loaded_mv = [format %.4g [measure::largest_magnitude $lp_loaded]]"
}
if {[llength $lp_unloaded] > 0} {
    puts "lp_cm_unloaded_mv = [format %.4g [measure::largest_magnitude $lp_unloaded]]"
}
puts "settle_us = [format %.4g [expr {1e6 * $worst}]]"
