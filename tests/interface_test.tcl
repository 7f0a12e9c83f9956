source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] harness.tcl]

set cases [file join [file dirname [info script]] cases]

# a gain change at 2 us: one window 3% off, then inside 1%
set rows {{1 -0.012} {2 -0.025} {3 -0.194} {4 -0.2004} {5 -0.2001} {6 -0.2}}
set result [measure::cycle_settling $rows 2 -0.2 0.01]
check cycles_one {[dict get $result cycles] == 1}
check cycles_before {[near [dict get $result before] -0.025 1e-12]}
check cycles_after_count {[llength [dict get $result after]] == 4}

# the band is relative to |reference|: a positive record reads the same
set positive [lmap row $rows {list [lindex $row 0] [expr {-[lindex $row 1]}]}]
check cycles_sign {[dict get [measure::cycle_settling $positive 2 0.2 0.01] cycles] == 1}

# a late excursion counts to its own window, not the first one inside
set rows {{1 -0.025} {2 -0.025} {3 -0.1} {4 -0.199} {5 -0.21} {6 -0.2} {7 -0.2}}
check cycles_late {[dict get [measure::cycle_settling $rows 2 -0.2 0.01] cycles] == 3}

# a tolerance twice as wide lets the 3% window through only at 4%
set rows {{1 -0.025} {2 -0.025} {3 -0.194} {4 -0.2} {5 -0.2}}
check cycles_tolerance_narrow {[dict get [measure::cycle_settling $rows 2 -0.2 0.02] cycles] == 1}
check cycles_tolerance_wide {[dict get [measure::cycle_settling $rows 2 -0.2 0.04] cycles] == 0}

fails cycles_unsettled {measure::cycle_settling {{1 0.1} {2 0.1} {3 0.3} {4 0.25} {5 0.2}} 2 0.2 0.01} "*not settled*"
fails cycles_none_before {measure::cycle_settling {{3 0.2} {4 0.2}} 2 0.2 0.01} "*before the change*"
fails cycles_short_after {measure::cycle_settling {{1 0.1} {2 0.1} {3 0.2}} 2 0.2 0.01} "*fewer than two*"
fails cycles_order {measure::cycle_settling {{1 0.1} {3 0.2} {2 0.1} {4 0.2}} 2 0.2 0.01} "*do not rise*"
fails cycles_zero_reference {measure::cycle_settling {{1 0.1} {2 0.1} {3 0.2} {4 0.2}} 2 0.0 0.01} "*zero reference*"
fails cycles_row {measure::cycle_settling {{1 0.1} {2} {3 0.2} {4 0.2}} 2 0.2 0.01} "*not {2}*"
fails cycles_garbled {measure::read_table [file join $cases cycles_garbled.txt] 2} "*unparsed line*"
fails cycles_missing {measure::read_table [file join $cases no_cycles.txt] 2} "*no file*"

# first order: a full step needs tau ln(100), a step of 7/8 tau ln(87.5)
check pins_full {[near [measure::pins_settle 0.0 0.2 16.0 0.01 0] [expr {16.0 * log(100.0)}] 1e-9]}
check pins_gain {[near [measure::pins_settle -0.025 -0.2 16.0 0.01 1] [expr {1.0 + 16.0 * log(87.5)}] 1e-9]}
check pins_tau_scales {[near [measure::pins_settle 0.0 0.2 32.0 0.01 0] [expr {32.0 * log(100.0)}] 1e-9]}

# a step toward zero needs longer than the same step away from it
set down [measure::pins_settle 0.2 0.1 16.0 0.01 0]
set up [measure::pins_settle 0.1 0.2 16.0 0.01 0]
check pins_order {[near $down [expr {16.0 * log(100.0)}] 1e-9] && [near $up [expr {16.0 * log(50.0)}] 1e-9]}

# a swapped sign in the final value is a step of twice the size
check pins_sign {[near [measure::pins_settle 0.2 -0.2 16.0 0.01 0] [expr {16.0 * log(200.0)}] 1e-9]}

# a step already inside the band leaves the delay alone
check pins_inside {[near [measure::pins_settle 0.1995 0.2 16.0 0.01 2] 2.0 1e-12]}

fails pins_zero_final {measure::pins_settle 0.1 0.0 16.0 0.01 0} "*zero final*"
fails pins_no_tau {measure::pins_settle 0.1 0.2 0.0 0.01 0} "*positive*"
fails pins_tau_text {measure::pins_settle 0.1 0.2 tau 0.01 0} "*non-numeric*"

# the post script on a made-up run folder
proc post {folder} {
    set script [file join [file dirname [info script]] .. benches post interface_modes.tcl]
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec tclsh $script 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    if {$status} {
        error $output
    }
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}
set figures [post [file join $cases interface_modes]]
check post_gain_cycles {[dict get $figures gain_mix_cycles] == 1}
check post_gain_first {[near [dict get $figures gain_cycle1_error_pct] -3.0 1e-9]}
check post_gain_pins {[near [dict get $figures gain_pins_1pct_us] [expr {1.0 + 16.0 * log(87.5)}] 0.1]}
check post_iq_pins {[near [dict get $figures iq_pins_1pct_us] [expr {16.0 * log(0.0125 / 0.001375)}] 0.1]}
check post_overload_mix {[near [dict get $figures overload_mix_mv] -600.0 1e-9]}
check post_overload_cycles {[dict get $figures overload_recovery_cycles] == 2}
set excursion [expr {0.4 * (1.0 - exp(-5.75 / 16.0))}]
check post_overload_pins {[near [dict get $figures overload_pins_1pct_us] [expr {2.0 + 16.0 * log($excursion / 0.002)}] 0.1]}
fails post_missing {post [file join $cases interface_modes_missing]} "*no file*iq_cycles*"

finish interface
