source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] harness.tcl]

set pi [expr {acos(-1.0)}]
set cases [file join [file dirname [info script]] cases]

# tables
set rows [measure::read_table [file join $cases table_good.txt] 3]
check table_rows {[llength $rows] == 3 && [lindex $rows 2 2] == 2.5}
fails table_missing {measure::read_table [file join $cases no_such_file.txt]} "*no file*"
fails table_garbled {measure::read_table [file join $cases table_garbled.txt]} "*unparsed line*"
fails table_short_row {measure::read_table [file join $cases table_good.txt] 4} "*columns*"
fails table_empty {measure::read_table [file join $cases table_empty.txt]} "*no data*"

# joint cosine fit
proc detect_points {amplitude theta offset_i offset_q {q_sign 1.0} {q_delay 0.0}} {
    set pi [expr {acos(-1.0)}]
    set points_i {}
    set points_q {}
    foreach degrees {0 45 90 135 180 225 270 315} {
        set phi [expr {($degrees - $theta) * $pi / 180.0}]
        lappend points_i [list $degrees [expr {$amplitude * cos($phi) + $offset_i}]]
        set phi_q [expr {($degrees - $theta - $q_delay) * $pi / 180.0}]
        lappend points_q [list $degrees [expr {$q_sign * $amplitude * sin($phi_q) + $offset_q}]]
    }
    return [list $points_i $points_q]
}
lassign [detect_points 0.204 4.0 0.001 -0.002] points_i points_q
set fit [measure::cosine_fit $points_i $points_q]
check fit_amplitude {[near [dict get $fit amplitude] 0.204 1e-9]}
check fit_amplitude_not_doubled {![near [dict get $fit amplitude] 0.408 0.1]}
check fit_theta {[near [dict get $fit theta_deg] 4.0 1e-6]}
check fit_offsets {[near [dict get $fit offset_i] 0.001 1e-9] && [near [dict get $fit offset_q] -0.002 1e-9]}
check fit_clean_error {[dict get $fit error_pct] < 1e-6}

lassign [detect_points 0.204 -4.0 0.0 0.0] points_i points_q
set fit [measure::cosine_fit $points_i $points_q]
check fit_theta_sign {[near [dict get $fit theta_deg] -4.0 1e-6]}

# a 2% bump at one phase shows up as about that much
lassign [detect_points 0.2 0.0 0.0 0.0] points_i points_q
lset points_i 2 1 [expr {[lindex $points_i 2 1] + 0.004}]
set fit [measure::cosine_fit $points_i $points_q]
check fit_bump {[dict get $fit error_pct] > 1.2 && [dict get $fit error_pct] < 2.0}

# an inverted or late Q path cannot hide in a phase of its own
lassign [detect_points 0.2 3.0 0.0 0.0 -1.0] points_i points_q
set fit [measure::cosine_fit $points_i $points_q]
check fit_inverted_q {[dict get $fit error_pct] > 50.0}
lassign [detect_points 0.2 3.0 0.0 0.0 1.0 3.6] points_i points_q
set fit [measure::cosine_fit $points_i $points_q]
check fit_late_q {[dict get $fit error_pct] > 1.0}

# an inverted output in both modes fits a phase of 180 degrees
lassign [detect_points -0.2 3.0 0.0 0.0] points_i points_q
set fit [measure::cosine_fit $points_i $points_q]
check fit_inverted_both {[dict get $fit sign_ok] == 0 && [dict get $fit error_pct] >= 200.0}

lassign [detect_points 0.2 10.0 0.0 0.0] points_i points_q
set fit [measure::cosine_fit $points_i {}]
check fit_i_only {[near [dict get $fit theta_deg] 10.0 1e-6] && ![dict exists $fit offset_q]}
fails fit_nothing {measure::cosine_fit {} {}} "*no points*"
fails fit_garbled {measure::cosine_fit {{0 1.0} {45}} {}} "*a point is*"
fails fit_too_few {measure::cosine_fit {{0 1.0} {90 0.0}} {}} "*cannot fit*"

# end-point line
set points {{0.002 0.0102} {0.010 0.0510} {0.020 0.1030} {0.040 0.2040}}
set slope [expr {(0.2040 - 0.0102) / 0.038}]
set expected [expr {100.0 * abs(0.1030 - (0.0102 + $slope * 0.018)) / ($slope * 0.040)}]
check line_known {[near [measure::endpoint_nonlinearity $points] $expected 1e-9]}
check line_order {[near [measure::endpoint_nonlinearity [lreverse $points]] $expected 1e-9]}
check line_scale {[near [measure::endpoint_nonlinearity {{1 2} {2 4.1} {3 6}}] [expr {100 * 0.1 / 6.0}] 1e-9]}
check line_negative_slope {[near [measure::endpoint_nonlinearity {{1 -2} {2 -4.1} {3 -6}}] [expr {100 * 0.1 / 6.0}] 1e-9]}
fails line_flat {measure::endpoint_nonlinearity {{1 1} {2 1} {3 1}}} "*does not move*"
fails line_two {measure::endpoint_nonlinearity {{1 1} {2 2}}} "*three points*"

# incremental gain at the top against the bottom: slope 0.9 over 0..1 and
# 0.5 over 2..3, so the gain falls by 1 - 0.5 / 0.9
set points {{0 0.5} {1 1.4} {2 2.1} {3 2.6}}
check compression_known {[near [measure::compression $points] [expr {100.0 * (1.0 - 0.5 / 0.9)}] 1e-9]}
check compression_order {[near [measure::compression [lreverse $points]] [expr {100.0 * (1.0 - 0.5 / 0.9)}] 1e-9]}
check compression_expansion {[near [measure::compression {{0 0} {1 1} {2 3}}] -100.0 1e-9]}
check compression_inverting {[near [measure::compression {{0 0} {1 -2} {2 -3}}] 50.0 1e-9]}
fails compression_flat {measure::compression {{1 1} {2 1} {3 2}}} "*does not move*"
fails compression_two {measure::compression {{1 1} {2 2}}} "*three points*"
fails compression_garbled {measure::compression {{1 1} {1 2} {3 4}}} "*same amplitude*"

# phase margin of a two-pole loop, against the closed form
proc two_pole {dc f1 f2} {
    set rows {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {pow(10.0, 2.0 + $k * 0.02)}]
        set a [expr {$f / $f1}]
        set b [expr {$f / $f2}]
        set re [expr {1.0 - $a * $b}]
        set im [expr {$a + $b}]
        set denominator [expr {$re * $re + $im * $im}]
        lappend rows [list $f [expr {$dc * $re / $denominator}] [expr {-$dc * $im / $denominator}]]
    }
    return $rows
}
proc two_pole_margin {dc f1 f2} {
    set pi [expr {acos(-1.0)}]
    set low 1.0
    set high 1e12
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$dc / sqrt((1 + ($f / $f1) ** 2) * (1 + ($f / $f2) ** 2))}]
        if {$magnitude > 1.0} {
            set low $f
        } else {
            set high $f
        }
    }
    return [expr {180.0 - (atan($f / $f1) + atan($f / $f2)) * 180.0 / $pi}]
}
set margin [dict get [measure::phase_margin [two_pole 1000.0 1e4 1e7]] margin_deg]
check margin_known {[near $margin [two_pole_margin 1000.0 1e4 1e7] 0.5]}
set margin_low [dict get [measure::phase_margin [two_pole 1000.0 1e4 2e6]] margin_deg]
check margin_second_pole {[near $margin_low [two_pole_margin 1000.0 1e4 2e6] 0.5] && $margin_low < $margin - 20.0}
set crossover [dict get [measure::phase_margin [two_pole 1000.0 1e4 1e9]] crossover_hz]
check margin_crossover {[near [expr {$crossover / 1e7}] 1.0 0.02]}
# a right-half-plane pair at 45 kHz (Q 3), a zero at 60 kHz and two poles at
# 10 MHz: the phase rises through +180 deg, and the crossover near 2 MHz lies
# -114.3 deg round, a margin of 65.7 deg (425.7 deg unwrapped from DC)
proc rising_loop {f} {
    set w [expr {$f / 45e3}]
    set re 60.0
    set im 0.0
    foreach {a b sign} [list [expr {1.0 - $w * $w}] [expr {-$w / 3.0}] -1 1.0 [expr {$f / 60e3}] 1 \
        1.0 [expr {$f / 1e7}] -1 1.0 [expr {$f / 1e7}] -1] {
        if {$sign > 0} {
            set next_re [expr {$re * $a - $im * $b}]
            set next_im [expr {$re * $b + $im * $a}]
        } else {
            set magnitude [expr {$a * $a + $b * $b}]
            set next_re [expr {($re * $a + $im * $b) / $magnitude}]
            set next_im [expr {($im * $a - $re * $b) / $magnitude}]
        }
        set re $next_re
        set im $next_im
    }
    return [list $re $im]
}
set rows {}
for {set k 0} {$k <= 400} {incr k} {
    set f [expr {pow(10.0, 2.0 + $k * 0.02)}]
    lappend rows [list $f {*}[rising_loop $f]]
}
set rising [measure::phase_margin $rows]
check margin_rising_pair {[near [dict get $rising margin_deg] 65.7 1.0]}
check margin_rising_crossover {[near [expr {[dict get $rising crossover_hz] / 1.95e6}] 1.0 0.03]}

set inverted {}
foreach row [two_pole 1000.0 1e4 1e7] {
    lassign $row f re im
    lappend inverted [list $f [expr {-$re}] [expr {-$im}]]
}
fails margin_inverted {measure::phase_margin $inverted} "*not positive*"
fails margin_small {measure::phase_margin [two_pole 0.5 1e4 1e7]} "*below 1 at the lowest*"
fails margin_no_crossing {measure::phase_margin [lrange [two_pole 1000.0 1e4 1e7] 0 20]} "*never falls*"
fails margin_garbled {measure::phase_margin {{1e3 10 0} {1e4 5}}} "*loop gain row*"
fails margin_order {measure::phase_margin {{1e4 10 0} {1e3 5 0}}} "*must rise*"

# loop gain at the lowest frequency
check dc_gain_known {[near [measure::dc_loop_gain [two_pole 1000.0 1e6 1e8]] 1000.0 0.01]}
check dc_gain_small {[near [measure::dc_loop_gain [two_pole 4.5 1e4 1e7]] 4.5 0.001]}
fails dc_gain_inverted {measure::dc_loop_gain $inverted} "*not positive*"
fails dc_gain_garbled {measure::dc_loop_gain {{1e3 10 0} {1e4 5}}} "*loop gain row*"
fails dc_gain_text {measure::dc_loop_gain {{low 10 0} {1e4 5 0}}} "*loop gain row*"
fails dc_gain_order {measure::dc_loop_gain {{1e4 10 0} {1e3 5 0}}} "*must rise*"
fails dc_gain_empty {measure::dc_loop_gain {}} "*two frequencies*"

# settling of a first-order step
set tau 2e-6
set rows {}
for {set k 0} {$k <= 4000} {incr k} {
    set t [expr {$k * 10e-9}]
    lappend rows [list $t [expr {1.0 - exp(-$t / $tau)}]]
}
set result [measure::settle_time $rows 0.0 0.01 2e-6]
check settle_known {[near [dict get $result settle] [expr {$tau * log(100.0)}] 0.05e-6]}
check settle_final {[near [dict get $result final] 1.0 1e-3]}
set falling {}
foreach row $rows {
    lassign $row t v
    lappend falling [list $t [expr {-$v}]]
}
check settle_falling {[near [dict get [measure::settle_time $falling 0.0 0.01 2e-6] settle] [expr {$tau * log(100.0)}] 0.05e-6]}
fails settle_short {measure::settle_time $rows 39e-6 0.01 2e-6} "*ends before*"

# ripple about a trend
set rows {}
for {set k 0} {$k <= 2000} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend rows [list $t [expr {0.1 + 5e3 * $t + 1e-3 * sin(2 * $pi * 1e6 * $t)}]]
}
check ripple_known {[near [measure::ripple_pp $rows 0.0 2e-6 1e-6] 2e-3 2e-5]}
fails ripple_outside {measure::ripple_pp $rows 3e-6 5e-6 1e-6} "*does not cover*"
fails ripple_short {measure::ripple_pp $rows 0.0 1.5e-6 1e-6} "*two whole cycles*"

# averages over whole cycles
check average_known {[near [measure::average $rows 0.0 2e-6] [expr {0.1 + 5e3 * 1e-6}] 1e-6]}
fails average_outside {measure::average $rows 0.0 3e-6} "*does not cover*"

# gain steps, worst taken in either order
set points {{0 0.10 179.0} {1 6.12 178.0} {2 12.54 176.5} {3 18.00 175.0}}
set steps [measure::gain_steps $points]
check steps_known {[near [dict get $steps step_error_db] [expr {12.54 - 0.10 - 40.0 * log10(2.0)}] 1e-9]}
check steps_order {[near [dict get [measure::gain_steps [lreverse $points]] step_error_db] [dict get $steps step_error_db] 1e-12]}
check steps_spread {[near [dict get $steps phase_spread_deg] 4.0 1e-9]}
check steps_wrap {[near [dict get [measure::gain_steps {{0 0 179} {1 6.02 -179} {2 12.04 178} {3 18.06 180}}] phase_spread_deg] 3.0 1e-9]}
set lower {{0 0.10 179.0} {1 5.62 178.0} {2 12.14 176.5} {3 18.16 175.0}}
check steps_below {[near [dict get [measure::gain_steps $lower] step_error_db] [expr {20.0 * log10(2.0) - 5.52}] 1e-9]}
fails steps_missing {measure::gain_steps {{0 0 0} {1 6 0} {2 12 0}}} "*code 3 is missing*"
check steps_read_codes {[near [dict get [measure::gain_steps {{0.0 0 0} {1.0 6.02 0} {2.0 12.04 0} {3.0 18.06 1}}] phase_spread_deg] 1.0 1e-9]}
fails steps_code {measure::gain_steps {{0 0 0} {1.5 6 0} {2 12 0} {3 18 0}}} "*not 0 to 3*"
fails steps_twice {measure::gain_steps {{0 0 0} {1 6 0} {1 6 0} {3 18 0}}} "*twice*"

# noise band helpers
set flat {{1.0 4e-16} {10.0 4e-16} {1000.0 4e-16} {1e5 4e-16}}
check integrate_flat {[near [measure::integrate $flat 1.0 15708.0] [expr {4e-16 * 15707.0}] 1e-20]}
check integrate_ramp {[near [measure::integrate {{0.0 0.0} {10.0 10.0}} 0.0 10.0] 50.0 1e-9]}
fails integrate_negative {measure::integrate {{1.0 -1.0} {2.0 1.0}} 1.0 2.0} "*negative*"
fails integrate_outside {measure::integrate $flat 0.5 10.0} "*outside*"
set lowpass {}
for {set k 0} {$k <= 120} {incr k} {
    set f [expr {pow(10.0, $k * 0.05)}]
    lappend lowpass [list $f [expr {2.0 / sqrt(1.0 + ($f / 1e4) ** 2)}]]
}
check corner_known {[near [expr {[measure::corner_frequency $lowpass] / 1e4}] 1.0 0.01]}
fails corner_flat {measure::corner_frequency $flat} "*never falls*"
set white [measure::folded_density {{1 1.0} {3 1.0} {5 1.0} {7 1.0} {9 1.0}}]
check fold_white {$white > 0.95 && $white < 1.0}
check fold_first {[near [measure::folded_density {{1 1.0}}] [expr {8.0 / $pi ** 2}] 1e-12]}
fails fold_gap {measure::folded_density {{1 1.0} {5 1.0}}} "*harmonic 5*"
fails fold_none {measure::folded_density {}} "*no harmonics*"

# running mean over a period
set rows {}
for {set k 0} {$k <= 3000} {incr k} {
    set t [expr {$k * 1e-9}]
    lappend rows [list $t [expr {0.35 + 0.026 * sin(2 * $pi * 2e6 * $t) + 0.001 * ($t > 2e-6)}]]
}
set smooth [measure::moving_average $rows 1e-6]
check moving_start {[near [lindex $smooth 0 0] 1e-6 1e-12]}
check moving_flat {[near [measure::interpolate $smooth 1.5e-6] 0.35 1e-5]}
check moving_step {[near [measure::interpolate $smooth 2.5e-6] 0.3505 1e-5] && [near [lindex $smooth end 1] 0.351 1e-5]}
fails moving_short {measure::moving_average [lrange $rows 0 500] 1e-6} "*shorter than one period*"

# SPICE numbers
check number_nano {[near [measure::spice_number 20n] 2e-8 1e-20]}
check number_half {[near [measure::spice_number 2.5u] 2.5e-6 1e-18]}
check number_meg {[near [measure::spice_number 10Meg] 1e7 1e-6] && [near [measure::spice_number 10m] 0.01 1e-12]}
check number_plain {[near [measure::spice_number 1e-8] 1e-8 1e-20] && [near [measure::spice_number -.5] -0.5 1e-12]}
fails number_scale {measure::spice_number 20x} "*unknown scale*"
fails number_garbled {measure::spice_number n20} "*not a SPICE number*"
fails number_empty {measure::spice_number ""} "*not a SPICE number*"

# time-step check against a tenth of the margin to the nearer limit
set step [measure::step_check 0.23 0.07 "" 1.0]
check step_margin {[near [dict get $step margin] 0.77 1e-12] && [near [dict get $step move] 0.16 1e-12]}
check step_misses {![dict get $step holds]}
check step_holds {[dict get [measure::step_check 0.23 0.26 "" 1.0] holds]}
check step_nearer {[near [dict get [measure::step_check 0.9 0.9 -3.0 3.0] margin] 2.1 1e-12] && [near [dict get [measure::step_check -2.5 -2.5 -3.0 3.0] margin] 0.5 1e-12]}
check step_minimum {[near [dict get [measure::step_check 60.0 61.0 45.0 ""] margin] 15.0 1e-12] && [dict get [measure::step_check 60.0 61.0 45.0 ""] holds]}
check step_sign {![dict get [measure::step_check 60.0 58.4 45.0 ""] holds] && ![dict get [measure::step_check 60.0 61.6 45.0 ""] holds]}
fails step_unmet {measure::step_check 1.2 1.1 "" 1.0} "*does not meet*"
fails step_no_limit {measure::step_check 1.2 1.1 "" ""} "*without a limit*"

# largest magnitude keeps its sign, in either order
check largest_negative {[measure::largest_magnitude {1.5 -3.0}] == -3.0 && [measure::largest_magnitude {-3.0 1.5}] == -3.0}
check largest_positive {[measure::largest_magnitude {3.0 -1.5}] == 3.0 && [measure::largest_magnitude {-1.5 3.0}] == 3.0}
fails largest_empty {measure::largest_magnitude {}} "*no values*"
fails largest_garbled {measure::largest_magnitude {1.5 x3}} "*not a number*"

finish measure
