source [file join [file dirname [info script]] .. .. scripts measure.tcl]

# the reference is 10 uA through 1 kohm either side of vcm
set amplitude 0.020
set fundamental 1e6

set harmonics [measure::read_table [file join $env(SIGNOFF_DIR) inject_harmonics.txt] 3]
set readings [measure::read_table [file join $env(SIGNOFF_DIR) inject_readings.txt] 3]
set lowpass [lindex [measure::read_table [file join $env(SIGNOFF_DIR) inject_lowpass.txt] 2] 0]
lassign $lowpass gain_lp out_zero

set figures [measure::injection $harmonics $fundamental $readings $gain_lp $out_zero $amplitude]
foreach name {i_mv q_mv quad_mv expected_mv expected_quad_mv i_error_pct q_error_pct quad_pct quad_error_pct} {
    puts "$name = [format %.4g [dict get $figures $name]]"
}
