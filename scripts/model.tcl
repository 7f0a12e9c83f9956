source [file join [file dirname [info script]] measure.tcl]

namespace eval model {}

proc model::wrap_degrees {degrees} {
    set degrees [expr {fmod($degrees, 360.0)}]
    if {$degrees > 180.0} {
        set degrees [expr {$degrees - 360.0}]
    } elseif {$degrees <= -180.0} {
        set degrees [expr {$degrees + 360.0}]
    }
    return $degrees
}

# The IF amplifier inverts, so g = -|H| and theta is the lag of -H: an input
# at phase theta against the LO gives the largest reading.
proc model::if_gain {re im} {
    set pi [expr {acos(-1.0)}]
    set magnitude [expr {hypot($re, $im)}]
    if {$magnitude <= 0.0} {
        error "model: the IF amplifier has no gain"
    }
    set lead [expr {atan2(-$im, -$re) * 180.0 / $pi}]
    return [dict create g [expr {-$magnitude}] theta_deg [model::wrap_degrees [expr {-$lead}]]]
}

# rows {code frequency re im}: the IF response at 1 MHz of each gain code
proc model::if_parameters {rows} {
    set result [dict create]
    foreach row $rows {
        if {[llength $row] != 4} {
            error "model: an IF row is {code frequency re im}, not {$row}"
        }
        lassign $row value frequency re im
        if {$value != round($value) || $value < 0 || $value > 3} {
            error "model: gain code $value is not 0 to 3"
        }
        set code [expr {int(round($value))}]
        if {abs($frequency - 1e6) > 1.0} {
            continue
        }
        if {[dict exists $result $code]} {
            error "model: gain code $code appears twice at 1 MHz"
        }
        dict set result $code [model::if_gain $re $im]
    }
    foreach code {0 1 2 3} {
        if {![dict exists $result $code]} {
            error "model: gain code $code has no response at 1 MHz"
        }
    }
    return $result
}

# Square-wave injection read by a square LO. A +-1 square wave in the LO's
# phase has cosine terms 4/(pi n) at each odd harmonic n, so the same LO reads
# sum 8/(pi n)^2 Re(H_n) and the LO a quarter period ahead reads
# sum 8/(pi n)^2 (-1)^((n-1)/2) Im(H_n). Both are given against g, the gain
# of an ideal amplifier. rows {frequency re im} start at the fundamental and
# hold every odd harmonic in turn.
proc model::injection_factors {rows g} {
    set pi [expr {acos(-1.0)}]
    if {[llength $rows] < 2} {
        error "model: the injection needs the fundamental and its harmonics"
    }
    if {$g == 0.0} {
        error "model: the injection is read against a gain of zero"
    }
    set fundamental [lindex $rows 0 0]
    if {$fundamental <= 0.0} {
        error "model: fundamental $fundamental is not positive"
    }
    set in_phase 0.0
    set quadrature 0.0
    set n 1
    foreach row $rows {
        if {[llength $row] != 3} {
            error "model: a harmonic row is {frequency re im}, not {$row}"
        }
        lassign $row frequency re im
        if {abs($frequency / $fundamental - $n) > 1e-6} {
            error "model: [format %g $frequency] Hz where harmonic $n is expected"
        }
        set weight [expr {8.0 / ($pi * $pi * $n * $n)}]
        set sign [expr {($n % 4 == 1) ? 1.0 : -1.0}]
        set in_phase [expr {$in_phase + $weight * $re}]
        set quadrature [expr {$quadrature + $weight * $sign * $im}]
        incr n 2
    }
    return [dict create k_inj [expr {$in_phase / $g}] k_inj_q [expr {$quadrature / $g}]]
}

# time constant of a first-order lowpass from its -3 dB frequency
proc model::time_constant {rows} {
    foreach row $rows {
        if {[llength $row] != 2} {
            error "model: a lowpass row is {frequency magnitude}, not {$row}"
        }
    }
    return [expr {1.0 / (2.0 * acos(-1.0) * [measure::corner_frequency $rows])}]
}

# points {mode phase vout}, mode 0 for I and 1 for Q
proc model::split_modes {points} {
    set points_i {}
    set points_q {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "model: a point is {mode phase vout}, not {$point}"
        }
        lassign $point mode phase vout
        if {$mode == 0} {
            lappend points_i [list $phase $vout]
        } elseif {$mode == 1} {
            lappend points_q [list $phase $vout]
        } else {
            error "model: mode $mode is neither 0 (I) nor 1 (Q)"
        }
    }
    return [list $points_i $points_q]
}

# Worst |model - chain| in % of full scale, the amplitude of the joint I/Q
# cosine fit of the chain's points as the detect bench takes it. Both sets
# must hold the same modes and phases, each once.
proc model::agreement {chain model} {
    set expected [dict create]
    foreach point $chain {
        if {[llength $point] != 3} {
            error "model: a chain point is {mode phase vout}, not {$point}"
        }
        lassign $point mode phase vout
        set key [list [expr {int($mode)}] [format %.6g $phase]]
        if {[dict exists $expected $key]} {
            error "model: the chain has mode $mode, phase $phase twice"
        }
        dict set expected $key $vout
    }
    lassign [model::split_modes $chain] points_i points_q
    if {[llength $points_i] < 3 || [llength $points_q] < 3} {
        error "model: the chain needs at least three phases in each mode"
    }
    set fit [measure::cosine_fit $points_i $points_q]
    set full_scale [dict get $fit amplitude]

    set seen [dict create]
    set worst 0.0
    foreach point $model {
        if {[llength $point] != 3} {
            error "model: a model point is {mode phase vout}, not {$point}"
        }
        lassign $point mode phase vout
        if {![string is double -strict $vout] || $vout != $vout} {
            error "model: the model gives no number at mode $mode, phase $phase"
        }
        set key [list [expr {int($mode)}] [format %.6g $phase]]
        if {![dict exists $expected $key]} {
            error "model: the model has mode $mode, phase $phase, which the chain lacks"
        }
        if {[dict exists $seen $key]} {
            error "model: the model has mode $mode, phase $phase twice"
        }
        dict set seen $key 1
        set worst [expr {max($worst, abs($vout - [dict get $expected $key]))}]
    }
    if {[dict size $seen] != [dict size $expected]} {
        error "model: the model has [dict size $seen] of the chain's [dict size $expected] points"
    }
    return [dict create agreement_pct [expr {100.0 * $worst / $full_scale}] full_scale $full_scale \
        theta_deg [dict get $fit theta_deg]]
}

# The test level as the DC input behind the source that moves the output as
# the DC step does. rows {code tshort tinj vout} from operating points with
# the LO static hold the output at rest (3 0 0) and the DC step at 18 dB
# (3 1 1); chain_dc is the chain's DC gain from the source at 18 dB.
proc model::injection_level {chain_dc rows} {
    if {![string is double -strict $chain_dc] || $chain_dc != $chain_dc || $chain_dc == 0.0} {
        error "model: the chain's DC gain is $chain_dc"
    }
    set outputs [dict create]
    foreach row $rows {
        if {[llength $row] != 4} {
            error "model: a DC step row is {code tshort tinj vout}, not {$row}"
        }
        lassign $row code tshort tinj vout
        set key [list [expr {int($code)}] [expr {int($tshort)}] [expr {int($tinj)}]]
        if {[dict exists $outputs $key]} {
            error "model: the DC step rows hold {$key} twice"
        }
        dict set outputs $key $vout
    }
    foreach key {{3 0 0} {3 1 1}} {
        if {![dict exists $outputs $key]} {
            error "model: no DC step row {$key}"
        }
    }
    set level [expr {([dict get $outputs {3 1 1}] - [dict get $outputs {3 0 0}]) / $chain_dc}]
    if {$level <= 0.0} {
        error "model: the DC step reads [format %.4g $level] V at the input, not a positive level"
    }
    return $level
}

# Worst |model - chain| in % of full scale over named test-mode readings.
# chain and model are lists of {name vout} with the same names, each once.
proc model::testmode_agreement {chain model full_scale} {
    if {![string is double -strict $full_scale] || $full_scale <= 0.0} {
        error "model: full scale $full_scale is not positive"
    }
    set expected [dict create]
    foreach reading $chain {
        if {[llength $reading] != 2} {
            error "model: a test-mode reading is {name vout}, not {$reading}"
        }
        lassign $reading name vout
        if {[dict exists $expected $name]} {
            error "model: the chain reads $name twice"
        }
        if {![string is double -strict $vout] || $vout != $vout} {
            error "model: the chain gives no number for $name"
        }
        dict set expected $name $vout
    }
    if {[dict size $expected] == 0} {
        error "model: no test-mode reading of the chain"
    }
    set seen [dict create]
    set worst 0.0
    set worst_name ""
    foreach reading $model {
        if {[llength $reading] != 2} {
            error "model: a test-mode reading is {name vout}, not {$reading}"
        }
        lassign $reading name vout
        if {![dict exists $expected $name]} {
            error "model: the model reads $name, which the chain lacks"
        }
        if {[dict exists $seen $name]} {
            error "model: the model reads $name twice"
        }
        if {![string is double -strict $vout] || $vout != $vout} {
            error "model: the model gives no number for $name"
        }
        dict set seen $name 1
        set difference [expr {abs($vout - [dict get $expected $name])}]
        if {$worst_name eq "" || $difference > $worst} {
            set worst $difference
            set worst_name $name
        }
    }
    if {[dict size $seen] != [dict size $expected]} {
        error "model: the model has [dict size $seen] of the chain's [dict size $expected] test-mode readings"
    }
    return [dict create agreement_pct [expr {100.0 * $worst / $full_scale}] worst $worst_name]
}
