source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set rows [measure::read_table [file join $env(SIGNOFF_DIR) linearity_points.txt] 2]
if {[llength $rows] != 6} {
    error "linearity: expected six amplitudes, got [llength $rows]"
}
puts "nonlinearity_pct = [format %.4g [measure::endpoint_nonlinearity $rows]]"
