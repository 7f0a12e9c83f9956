source [file join [file dirname [info script]] .. .. scripts measure.tcl]

# the last two LO cycles of each run
set worst 0.0
foreach mode {0 1} {
    foreach phase {0 90} {
        set rows [measure::read_table [file join $env(SIGNOFF_DIR) ripple_${mode}_${phase}.txt] 2]
        set ripple [measure::ripple_pp $rows 4e-6 6e-6 1e-6]
        puts "ripple_mode${mode}_${phase}deg_mvpp = [format %.4g [expr {1000.0 * $ripple}]]"
        set worst [expr {max($worst, $ripple)}]
    }
}
puts "ripple_mvpp = [format %.4g [expr {1000.0 * $worst}]]"
