source [file join [file dirname [info script]] .. scripts model.tcl]
source [file join [file dirname [info script]] harness.tcl]

set pi [expr {acos(-1.0)}]
set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]

# IF gain and phase: inverting, with a lag of theta
set lag [expr {10.0 * $pi / 180.0}]
set ifg [model::if_gain [expr {-8.0 * cos($lag)}] [expr {8.0 * sin($lag)}]]
check if_gain {[near [dict get $ifg g] -8.0 1e-9]}
check if_lag {[near [dict get $ifg theta_deg] 10.0 1e-9]}
set ifg [model::if_gain [expr {-8.0 * cos($lag)}] [expr {-8.0 * sin($lag)}]]
check if_lead {[near [dict get $ifg theta_deg] -10.0 1e-9]}
set ifg [model::if_gain 8.0 0.0]
check if_not_inverting {[near [dict get $ifg theta_deg] 180.0 1e-9]}
fails if_dead {model::if_gain 0.0 0.0} "*no gain*"

set rows {}
foreach code {0 1 2 3} {
    set g [expr {-pow(2.0, $code)}]
    lappend rows [list $code 1e6 $g [expr {-0.01 * $g * $code}]] [list $code 3e6 $g 0.0]
}
set parameters [model::if_parameters $rows]
check if_codes {[near [dict get $parameters 2 g] -4.0 1e-3] && [near [dict get $parameters 0 g] -1.0 1e-9]}
check if_code_phase {[dict get $parameters 3 theta_deg] > 1.0 && [dict get $parameters 0 theta_deg] == 0.0}
fails if_missing_code {model::if_parameters [lrange $rows 0 5]} "*code 3 has no response*"
fails if_twice {model::if_parameters [concat $rows [list [lindex $rows 0]]]} "*twice*"
fails if_bad_code {model::if_parameters [concat $rows [list {4 1e6 -1 0}]]} "*not 0 to 3*"
fails if_short_row {model::if_parameters [list {0 1e6 -1}]} "*not {0 1e6 -1}*"

# square-wave injection: an ideal amplifier reads 1 in phase and 0 in
# quadrature, less the harmonics that are left out
proc harmonics {count response} {
    set rows {}
    for {set n 1} {$n < 2 * $count} {incr n 2} {
        lassign [apply $response $n] re im
        lappend rows [list [expr {$n * 1e6}] $re $im]
    }
    return $rows
}
set ideal [model::injection_factors [harmonics 2000 {n {list -8.0 0.0}}] -8.0]
check injection_ideal {[near [dict get $ideal k_inj] 1.0 2e-4]}
check injection_ideal_quadrature {[near [dict get $ideal k_inj_q] 0.0 1e-12]}

# an eighth-period delay: a square wave's correlation is 1 - 4|shift|/T, so
# the same LO reads 1/2 and the LO a quarter ahead reads -1/2
set delayed [harmonics 2000 {n {
    set angle [expr {-$n * acos(-1.0) / 4.0}]
    list [expr {-8.0 * cos($angle)}] [expr {-8.0 * sin($angle)}]
}}]
set delay [model::injection_factors $delayed -8.0]
check injection_delay {[near [dict get $delay k_inj] 0.5 1e-3]}
check injection_delay_quadrature {[near [dict get $delay k_inj_q] -0.5 1e-3]}

# a single pole at 3 MHz against the square wave through the same pole in
# the time domain, steady state, exact exponential steps
set pole 3e6
set response [harmonics 50 [list n [subst -nocommands {
    set x [expr {\$n * 1e6 / $pole}]
    list [expr {-8.0 / (1.0 + \$x * \$x)}] [expr {8.0 * \$x / (1.0 + \$x * \$x)}]
}]]]
set factors [model::injection_factors $response -8.0]
set steps 4000
set decay [expr {exp(-1.0 / ($steps * 1e6) * 2.0 * $pi * $pole)}]
set y 0.0
set same 0.0
set ahead 0.0
for {set cycle 0} {$cycle < 3} {incr cycle} {
    for {set k 0} {$k < $steps} {incr k} {
        # both waves high for the half period centred on the cycle's start
        set phase [expr {double($k) / $steps}]
        set input [expr {($phase < 0.25 || $phase >= 0.75) ? 1.0 : -1.0}]
        set lo_ahead [expr {($phase >= 0.5) ? 1.0 : -1.0}]
        set y [expr {$input + ($y - $input) * $decay}]
        if {$cycle == 2} {
            set same [expr {$same + $y * $input / $steps}]
            set ahead [expr {$ahead + $y * $lo_ahead / $steps}]
        }
    }
}
check injection_pole {[near [dict get $factors k_inj] $same 2e-3]}
check injection_pole_quadrature {[near [dict get $factors k_inj_q] $ahead 2e-3]}
check injection_pole_lags {[dict get $factors k_inj_q] < -0.05}
fails injection_gap {model::injection_factors [list {1e6 -8 0} {3e6 -8 0} {7e6 -8 0}] -8.0} "*harmonic 5*"
fails injection_alone {model::injection_factors [list {1e6 -8 0}] -8.0} "*harmonics*"
fails injection_garbled {model::injection_factors [list {1e6 -8 0} {3e6 -8}] -8.0} "*not {3e6 -8}*"

# time constant from the -3 dB frequency
set rows {}
for {set k 0} {$k <= 80} {incr k} {
    set f [expr {100.0 * pow(10.0, $k / 20.0)}]
    lappend rows [list $f [expr {1.0 / sqrt(1.0 + pow($f / 1e4, 2))}]]
}
check tau {[near [model::time_constant $rows] 15.915e-6 0.05e-6]}
fails tau_flat {model::time_constant {{100 1.0} {1000 1.0} {10000 0.9}}} "*never falls*"
fails tau_garbled {model::time_constant {{100 1.0} {1000}}} "*not {1000}*"

# agreement in % of the chain's full scale
set chain [measure::read_table [file join $cases chain_points.txt] 3]
set result [model::agreement $chain $chain]
check agreement_exact {[near [dict get $result agreement_pct] 0.0 1e-9]}
check agreement_full_scale {[near [dict get $result full_scale] 0.2 1e-9]}
set model $chain
lset model 0 2 [expr {[lindex $model 0 2] + 0.004}]
lset model end 2 [expr {[lindex $model end 2] - 0.002}]
check agreement_first {[near [dict get [model::agreement $chain $model] agreement_pct] 2.0 0.2]}
set model $chain
lset model 0 2 [expr {[lindex $model 0 2] + 0.002}]
lset model end 2 [expr {[lindex $model end 2] - 0.004}]
check agreement_last {[near [dict get [model::agreement $chain $model] agreement_pct] 2.0 0.2]}
set model {}
foreach point $chain {
    lassign $point mode phase vout
    lappend model [list $mode $phase [expr {$mode == 1 ? -$vout : $vout}]]
}
check agreement_q_sign {[dict get [model::agreement $chain $model] agreement_pct] > 150.0}
fails agreement_missing {model::agreement $chain [lrange $chain 0 end-1]} "*7 of the chain's 8*"
fails agreement_extra {model::agreement $chain [concat $chain [list {0 45 0.1}]]} "*which the chain lacks*"
fails agreement_twice {model::agreement [concat $chain [list [lindex $chain 0]]] $chain} "*twice*"
fails agreement_nan {model::agreement $chain [lreplace $chain 0 0 {0 0 nan}]} "*no number*"
fails agreement_mode {model::agreement $chain [lreplace $chain 0 0 {2 0 0.2}]} "*which the chain lacks*"
fails agreement_few {model::agreement [lrange $chain 0 5] [lrange $chain 0 5]} "*three phases*"

# test level from the DC step: 158.6 mV over a chain gain of -7.93 is
# 20 mV, and 20 mV at rest moves nothing
set dcstep {{3 0 0 0.002} {3 1 1 -0.1566} {0 1 1 -0.0183}}
check level {[near [model::injection_level -7.93 $dcstep] 0.02 1e-9]}
check level_rest {[near [model::injection_level -7.93 {{3 1 1 -0.1566} {3 0 0 0.0}}] 0.019748 1e-6]}
fails level_sign {model::injection_level 7.93 $dcstep} "*not a positive level"
fails level_no_gain {model::injection_level 0.0 $dcstep} "*DC gain is 0.0"
fails level_nan_gain {model::injection_level nan $dcstep} "*DC gain is nan"
fails level_no_step {model::injection_level -7.93 {{3 0 0 0.0} {2 1 1 -0.08}}} "*no DC step row {3 1 1}"
fails level_no_rest {model::injection_level -7.93 {{3 1 1 -0.1566}}} "*no DC step row {3 0 0}"
fails level_twice {model::injection_level -7.93 [concat $dcstep {{3 0 0 0.0}}]} "*twice"
fails level_garbled {model::injection_level -7.93 {{3 0 0} {3 1 1 -0.1566}}} "*not {3 0 0}"

# test-mode agreement: the worst of unequal differences in either order
set chain {{dc_step_code0 -0.0198} {inject_tq0_iq0 0.1542} {inject_tq1_iq0 0.0044}}
set model {{dc_step_code0 -0.0198} {inject_tq0_iq0 0.1582} {inject_tq1_iq0 0.0064}}
set result [model::testmode_agreement $chain $model 0.2]
check testmode_exact {[near [dict get [model::testmode_agreement $chain $chain 0.2] agreement_pct] 0.0 1e-9]}
check testmode_first {[near [dict get $result agreement_pct] 2.0 1e-9] && [dict get $result worst] eq "inject_tq0_iq0"}
set model {{dc_step_code0 -0.0198} {inject_tq0_iq0 0.1562} {inject_tq1_iq0 0.0004}}
set result [model::testmode_agreement $chain $model 0.2]
check testmode_last {[near [dict get $result agreement_pct] 2.0 1e-9] && [dict get $result worst] eq "inject_tq1_iq0"}
check testmode_sign {[near [dict get [model::testmode_agreement $chain \
    {{dc_step_code0 0.0198} {inject_tq0_iq0 0.1542} {inject_tq1_iq0 0.0044}} 0.2] agreement_pct] 19.8 1e-9]}
fails testmode_missing {model::testmode_agreement $chain [lrange $chain 0 1] 0.2} "*2 of the chain's 3*"
fails testmode_extra {model::testmode_agreement $chain [concat $chain {{dc_step_code1 0.0}}] 0.2} "*which the chain lacks"
fails testmode_twice {model::testmode_agreement $chain [concat $chain [lrange $chain 0 0]] 0.2} "*twice"
fails testmode_nan {model::testmode_agreement $chain [lreplace $chain 0 0 {dc_step_code0 nan}] 0.2} "*no number*"
fails testmode_garbled {model::testmode_agreement $chain [lreplace $chain 0 0 {dc_step_code0}] 0.2} "*not {dc_step_code0}"
fails testmode_empty {model::testmode_agreement {} {} 0.2} "*no test-mode reading*"
fails testmode_full_scale {model::testmode_agreement $chain $chain 0.0} "*full scale 0.0*"

# the model in Icarus against its equations
set build [file join [pwd] build model_test]
file mkdir $build
set parameters {G -0.99 V_OUT0 0.002 TAU 16e-6 GAIN0 -1.01 GAIN1 -2.0 GAIN2 -4.0 GAIN3 -7.9
    THETA0 1.0 THETA1 2.0 THETA2 3.0 THETA3 6.0 V_INJ 0.02 K_INJ 0.9 K_INJ_Q -0.2}
set flags {}
dict for {name value} $parameters {
    lappend flags -Pnoaquad_model_tb.$name=$value
    set $name $value
}
set vvp [file join $build model_tb.vvp]
exec iverilog -g2012 -o $vvp {*}$flags [file join $root model noaquad_model.sv] \
    [file join $root model noaquad_model_tb.sv] 2>@1
set out [file join $build points.txt]
exec vvp -n $vvp +cases=[file join $cases model_cases.txt] +out=$out
set rows [measure::read_table $out 10]
set readings [measure::column $rows 9]
check model_cases {[llength $readings] == 22}

proc signal {mode gain theta phase} {
    global G V_OUT0
    set angle [expr {($phase - $theta) * acos(-1.0) / 180.0}]
    set wave [expr {$mode ? sin($angle) : cos($angle)}]
    return [expr {$G * 2.0 / acos(-1.0) * $gain * 0.04 * $wave + $V_OUT0}]
}
set step [expr {$G * $GAIN3 * $V_INJ}]
set expected [list \
    [signal 0 $GAIN3 $THETA3 0] [signal 0 $GAIN3 $THETA3 90] \
    [signal 1 $GAIN3 $THETA3 90] [signal 1 $GAIN3 $THETA3 0] \
    [signal 0 $GAIN0 $THETA0 0] $V_OUT0 $V_OUT0 \
    $V_OUT0 $V_OUT0 [expr {$V_OUT0 + $step}] [expr {$V_OUT0 - $step}] \
    [expr {$V_OUT0 + $step * $K_INJ}] [expr {$V_OUT0 + $step * $K_INJ_Q}] \
    [expr {$V_OUT0 - $step * $K_INJ_Q}] [expr {$V_OUT0 + $step * $K_INJ}] \
    [expr {$V_OUT0 + $step}] \
    [signal 0 $GAIN1 $THETA1 0] [signal 1 $GAIN1 $THETA1 0] \
    [signal 0 $GAIN2 $THETA2 0] [signal 1 $GAIN2 $THETA2 0] \
    [expr {$V_OUT0 + $G * $GAIN1 * $V_INJ}] [expr {$V_OUT0 - $G * $GAIN2 * $V_INJ}]]
set names {i_0 i_90 q_90 q_0 code_0 held_low held_high offset step_live step_held_high
    step_q_held_low inject_i inject_i_read_q inject_q_read_i inject_q inject_i_held
    code_1_i code_1_q code_2_i code_2_q step_held_code_1 step_held_code_2}
foreach name $names value $readings want $expected {
    check model_$name {[near $value $want 1e-6]}
}
check model_full_scale {[lindex $readings 0] > 0.19}

# codes 01 and 10 with GAIN1, GAIN2 and THETA1, THETA2 traded in a copy of
# the model: every case at those codes moves
set swapped_folder [file join $build swapped]
file delete -force $swapped_folder
file mkdir $swapped_folder
file copy [file join $root model noaquad_model.sv] $swapped_folder
exec patch -s -d $swapped_folder < [file join $cases model_gain_swapped.patch]
set swapped_vvp [file join $swapped_folder model_tb.vvp]
exec iverilog -g2012 -o $swapped_vvp {*}$flags [file join $swapped_folder noaquad_model.sv] \
    [file join $root model noaquad_model_tb.sv] 2>@1
exec vvp -n $swapped_vvp +cases=[file join $cases model_cases.txt] +out=$out
set swapped_readings [measure::column [measure::read_table $out 10] 9]
set moved {}
foreach name $names value $swapped_readings want $expected {
    if {![near $value $want 1e-6]} {
        lappend moved $name
    }
}
check model_swap_caught {$moved eq {code_1_i code_1_q code_2_i code_2_q step_held_code_1 step_held_code_2}}

foreach bad {model_cases_short.txt model_cases_garbled.txt model_cases_code.txt no_such_file.txt} {
    fails model_[file rootname $bad] {exec vvp -n $vvp +cases=[file join $cases $bad] +out=$out} "*"
}

# the bench's command fails without its environment or its cells
proc bench_fails {name variables pattern} {
    global passed failed root
    set saved [array get ::env SIGNOFF_*]
    foreach key [array names ::env SIGNOFF_*] {
        unset ::env($key)
    }
    array set ::env $variables
    set status [catch {exec tclsh [file join $root benches model.tcl] 2>@1} message]
    foreach key [array names ::env SIGNOFF_*] {
        unset ::env($key)
    }
    array set ::env $saved
    if {$status && [string match $pattern $message]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: [expr {$status ? "wrong error: $message" : "no error"}]"
    }
}
set run [file join $build run]
file mkdir $run
bench_fails bench_no_dir {} "*SIGNOFF_DIR is not set*"
bench_fails bench_no_cells [list SIGNOFF_DIR $run \
    SIGNOFF_HEADER [file join $cases model_header_empty.spice] \
    SIGNOFF_NETLIST [file join $cases model_cells_empty.spice]] "*simulation failed*"

finish model_test
