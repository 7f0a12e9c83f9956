source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set rows [measure::read_table [file join $env(SIGNOFF_DIR) detect_points.txt] 3]
set points_i {}
set points_q {}
foreach row $rows {
    lassign $row mode phase vout
    if {$mode == 0} {
        lappend points_i [list $phase $vout]
    } else {
        lappend points_q [list $phase $vout]
    }
}
if {[llength $points_i] != 8 || [llength $points_q] != 8} {
    error "detect: expected eight phases in each mode, got [llength $points_i] and [llength $points_q]"
}
set fit [measure::cosine_fit $points_i $points_q]
puts "detect_fs_v = [format %.6g [dict get $fit amplitude]]"
puts "detect_theta_deg = [format %.4g [dict get $fit theta_deg]]"
puts "cosine_error_pct = [format %.4g [dict get $fit error_pct]]"
