source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set here $env(SIGNOFF_DIR)
set transfer [measure::read_table [file join $here noise_transfer.txt] 3]
set output [measure::read_table [file join $here noise_output.txt] 2]
set if_static [measure::read_table [file join $here noise_if.txt] 2]
set harmonics [measure::read_table [file join $here noise_harmonics.txt] 2]
set f_lo 1e6

# chain gain K and the lowpass band
set if_gain [measure::interpolate [lmap row $transfer {lrange $row 0 1}] $f_lo]
set lp_rows [lmap row $transfer {list [lindex $row 0] [lindex $row 2]}]
set lp_dc [lindex $lp_rows 0 1]
set pi [expr {acos(-1.0)}]
set k_chain [expr {2.0 / $pi * $if_gain * $lp_dc}]
set corner [measure::corner_frequency $lp_rows]
set band [expr {$pi / 2.0 * $corner}]

# static IF share out, folded IF share in, referred to the input through K
set folded [measure::folded_density [lmap row $harmonics {
    list [expr {int(round([lindex $row 0] / $f_lo))}] [expr {[lindex $row 1] ** 2}]
}]]
set density {}
foreach row $output {
    lassign $row f total
    set lp [measure::interpolate $lp_rows $f]
    set if_share [expr {($lp * [measure::interpolate $if_static $f]) ** 2}]
    set own [expr {max(0.0, $total ** 2 - $if_share)}]
    set shape [expr {$lp / $lp_dc}]
    lappend density [list $f [expr {($own + $lp ** 2 * $folded) / ($k_chain * $shape) ** 2}]]
}
set power [measure::integrate $density 1.0 $band]

# input-referred density for the datasheet's plot
set file [open [file join $here noise_input_density.txt] w]
puts $file "# f_hz density_nv_rthz"
foreach row $density {
    puts $file "[lindex $row 0] [expr {1e9 * sqrt([lindex $row 1])}]"
}
close $file

puts "noise_k_chain = [format %.4g $k_chain]"
puts "noise_band_hz = [format %.4g $band]"
puts "noise_if_folded_nv = [format %.4g [expr {1e9 * sqrt($folded)}]]"
puts "input_noise_uvrms = [format %.4g [expr {1e6 * sqrt($power)}]]"
