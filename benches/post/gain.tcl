source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set rows [measure::read_table [file join $env(SIGNOFF_DIR) gain_points.txt] 3]
set steps [measure::gain_steps $rows]
puts "step_error_db = [format %.4g [dict get $steps step_error_db]]"
puts "phase_spread_deg = [format %.4g [dict get $steps phase_spread_deg]]"
