source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set rows [measure::read_table [file join $env(SIGNOFF_DIR) linearity_0db_points.txt] 2]
if {[llength $rows] != 4} {
    error "linearity_0db: expected four amplitudes, got [llength $rows]"
}
puts "nonlinearity_pct = [format %.4g [measure::endpoint_nonlinearity $rows]]"
puts "compression_pct = [format %.4g [measure::compression $rows]]"
