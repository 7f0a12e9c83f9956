source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] harness.tcl]

set pi [expr {acos(-1.0)}]
set cases [file join [file dirname [info script]] cases]

# odd harmonics 1 to 99 of 1 MHz through a gain h0 and a delay
proc harmonics {h0 delay} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    for {set k 1} {$k <= 99} {incr k 2} {
        set phase [expr {-2.0 * $pi * $k * 1e6 * $delay}]
        lappend rows [list [expr {$k * 1e6}] [expr {$h0 * cos($phase)}] [expr {$h0 * sin($phase)}]]
    }
    return $rows
}

# flat response: the whole gain in phase, nothing in quadrature; the sum
# to the 99th harmonic leaves 0.4% out
set flat [measure::square_response [harmonics -8.0 0.0] 1e6]
check flat_in_phase {[near [dict get $flat in_phase] -8.0 0.04]}
check flat_not_halved {![near [dict get $flat in_phase] -4.0 1.0]}
check flat_quadrature {[near [dict get $flat quadrature] 0.0 1e-12]}

# a delay of 25 ns is a tenth of a quarter period: the square wave's
# correlation falls to 0.9 in phase and rises to 0.1 in quadrature
set late [measure::square_response [harmonics 1.0 25e-9] 1e6]
check delay_in_phase {[near [dict get $late in_phase] 0.9 0.006]}
check delay_quadrature {[near [dict get $late quadrature] 0.1 0.006]}
set early [measure::square_response [harmonics 1.0 -25e-9] 1e6]
check advance_quadrature_sign {[near [dict get $early quadrature] -0.1 0.006]}

# rows in any order
set reversed [measure::square_response [lreverse [harmonics 1.0 25e-9]] 1e6]
check order_free {[near [dict get $reversed quadrature] [dict get $late quadrature] 1e-12]}

# garbled or incomplete harmonics fail
fails even_harmonic {measure::square_response [measure::read_table [file join $cases harmonics_even.txt] 3] 1e6} "*no odd harmonic*"
fails no_fundamental {measure::square_response [measure::read_table [file join $cases harmonics_no_fundamental.txt] 3] 1e6} "*no fundamental*"
fails twice {measure::square_response [concat [harmonics 1.0 0.0] {{1e6 1.0 0.0}}] 1e6} "*twice*"
fails short_row {measure::square_response {{1e6 1.0}} 1e6} "*frequency re im*"
fails zero_fundamental {measure::square_response [harmonics 1.0 0.0] 0} "*positive*"

# injection: a chain of -8 with G = -1 and a 10 ns delay, 20 mV injected;
# readings as that chain gives them read without error, and a late chain
# reads a Q injection in I mode with the sign of the full reading
set chain [harmonics -8.0 10e-9]
set response [measure::square_response $chain 1e6]
set full [expr {-1.0 * 0.02 * [dict get $response in_phase]}]
set quadrature [expr {-1.0 * 0.02 * [dict get $response quadrature]}]
set readings [list [list 0 0 $full] [list 1 1 $full] [list 1 0 $quadrature]]
set figures [measure::injection $chain 1e6 $readings -1.0 0.0 0.02]
check inject_expected {[near [dict get $figures expected_mv] [expr {1000 * $full}] 1e-9]}
check inject_expected_size {[near [dict get $figures expected_mv] [expr {160.0 * 0.96}] 0.8]}
check inject_clean {[near [dict get $figures i_error_pct] 0.0 1e-9] && [near [dict get $figures q_error_pct] 0.0 1e-9]}
check inject_quadrature {[near [dict get $figures quad_pct] 4.0 0.3] && [near [dict get $figures quad_error_pct] 0.0 1e-9]}
check inject_quadrature_sign {[dict get $figures expected_quad_mv] > 0}

# an inverted Q path, a halved I reading and a quadrature reading of the
# wrong sign each show up in their own figure
set readings [list [list 0 0 [expr {$full / 2}]] [list 1 1 [expr {-$full}]] [list 1 0 [expr {-$quadrature}]]]
set figures [measure::injection $chain 1e6 $readings -1.0 0.0 0.02]
check inject_halved {[near [dict get $figures i_error_pct] -50.0 1e-6]}
check inject_inverted {[near [dict get $figures q_error_pct] -200.0 1e-6]}
check inject_quadrature_flipped {[near [dict get $figures quad_error_pct] -8.0 0.6]}

# with the lowpass gain positive the full reading is negative, and a reading
# 10% larger still counts as +10%
set readings [list [list 0 0 [expr {-1.1 * $full}]] [list 1 1 [expr {-$full}]] [list 1 0 [expr {-$quadrature}]]]
set figures [measure::injection $chain 1e6 $readings 1.0 0.0 0.02]
check inject_negative_full {[dict get $figures expected_mv] < 0 && [near [dict get $figures i_error_pct] 10.0 1e-6] && [near [dict get $figures q_error_pct] 0.0 1e-6]}

# the lowpass offset adds to the expected reading
set figures [measure::injection $chain 1e6 [list [list 0 0 $full] [list 1 1 $full] [list 1 0 $quadrature]] -1.0 0.003 0.02]
check inject_offset {[near [dict get $figures i_error_pct] [expr {-100.0 * 0.003 / ($full + 0.003)}] 1e-6]}

# readings missing, read twice or garbled fail
fails readings_missing {measure::injection $chain 1e6 [measure::read_table [file join $cases readings_missing.txt] 3] -1.0 0.0 0.02} "*no reading for tq 1 iq 0*"
fails readings_twice {measure::injection $chain 1e6 [measure::read_table [file join $cases readings_twice.txt] 3] -1.0 0.0 0.02} "*read twice*"
fails readings_garbled {measure::read_table [file join $cases readings_garbled.txt] 3} "*columns*"
fails readings_short {measure::injection $chain 1e6 {{0 0}} -1.0 0.0 0.02} "*tq iq vout*"
fails zero_response {measure::injection [harmonics 0.0 0.0] 1e6 $readings -1.0 0.0 0.02} "*zero*"

finish testmode
