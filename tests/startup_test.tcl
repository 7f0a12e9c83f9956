source [file join [file dirname [info script]] harness.tcl]

set post [file join [file dirname [info script]] .. benches post startup.tcl]
set cases [file join [file dirname [info script]] cases]

# a start-up record as the deck writes it: after the 10 us ramp every trace
# steps to its final value, the lowpass's common mode lp_cm away from vcm
proc record {path lp_cm {lp_dm 0.0}} {
    set out [open $path w]
    for {set k 0} {$k <= 1800} {incr k} {
        set t [expr {$k * 20e-9}]
        set up [expr {$t < 10e-6 ? $t / 10e-6 : 1.0}]
        set vcm [expr {0.35 * $up}]
        puts $out [format "%.6e %.6e %.6e %.6e %.6e %.6e" $t $vcm [expr {$vcm + $lp_cm * $up}] $vcm 0.0 [expr {$lp_dm * $up}]]
    }
    close $out
}

# the post script's figures as a dict, or the error it stopped with
proc figures {folder args} {
    global env post
    set env(SIGNOFF_DIR) $folder
    set text [exec tclsh $post {*}$args]
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

set folder [file join [pwd] build tests startup]
file delete -force $folder
file mkdir $folder

# 18 dB farther from vcm than 0 dB, then the other way round, and unloaded
record [file join $folder startup_0.txt] -0.004
record [file join $folder startup_3.txt] 0.006
record [file join $folder startup_unloaded.txt] -0.003
set both [figures $folder 0 3]
check loaded_farther_code3 {[near [dict get $both lp_cm_loaded_mv] 6.0 0.01]}
check loaded_each {[near [dict get $both startup_lpf_code0_cm_offset_mv] -4.0 0.01] && [near [dict get $both startup_lpf_code3_cm_offset_mv] 6.0 0.01]}
check loaded_settles {[dict get $both settle_us] < 1.0}
check loaded_no_unloaded {![dict exists $both lp_cm_unloaded_mv]}
record [file join $folder startup_0.txt] -0.006
record [file join $folder startup_3.txt] 0.004
check loaded_farther_code0 {[near [dict get [figures $folder 0 3] lp_cm_loaded_mv] -6.0 0.01]}
set open [figures $folder unloaded]
check unloaded_sign {[near [dict get $open lp_cm_unloaded_mv] -3.0 0.01]}
check unloaded_no_loaded {![dict exists $open lp_cm_loaded_mv]}

# 30 mV from vcm or a differential output left at 30 mV counts as never settled
record [file join $folder startup_unloaded.txt] 0.030
check far_never_settled {[near [dict get [figures $folder unloaded] settle_us] 26.0 0.01]}
record [file join $folder startup_unloaded.txt] 0.0 0.030
check latched_never_settled {[near [dict get [figures $folder unloaded] settle_us] 26.0 0.01]}

# no run named, an unknown run, a missing or garbled record
fails no_runs {figures $folder} "*no runs named*"
fails unknown_run {figures $folder 1} "*unknown run 1*"
file delete [file join $folder startup_3.txt]
fails missing_record {figures $folder 0 3} "*startup_3.txt*"
file copy -force [file join $cases table_garbled.txt] [file join $folder startup_3.txt]
fails garbled_record {figures $folder 0 3} "*columns where 6 are expected*"

finish startup
