source [file join [file dirname [info script]] .. .. scripts measure.tcl]

set here $env(SIGNOFF_DIR)
proc margin {here name} {
    dict get [measure::phase_margin [measure::read_table [file join $here $name] 3]] margin_deg
}

# IF loops: worst of the four gain codes
foreach loop {dm cm} row {if_margin_deg if_cm_margin_deg} {
    set worst Inf
    foreach code {00 01 10 11} {
        set value [margin $here loop_if_${loop}_$code.txt]
        puts "if_${loop}_margin_code${code}_deg = [format %.4g $value]"
        set worst [expr {min($worst, $value)}]
    }
    puts "$row = [format %.4g $worst]"
}
# IF common-mode loop gain at 1 kHz, lowest of the four gain codes
set lowest Inf
foreach code {00 01 10 11} {
    set value [measure::dc_loop_gain [measure::read_table [file join $here loop_if_cm_$code.txt] 3]]
    puts "if_cmfb_gain_code${code} = [format %.4g $value]"
    set lowest [expr {min($lowest, $value)}]
}
puts "if_cmfb_gain = [format %.4g $lowest]"
puts "lp_margin_deg = [format %.4g [margin $here loop_lp_dm.txt]]"
puts "lp_cm_margin_deg = [format %.4g [margin $here loop_lp_cm.txt]]"
