namespace eval measure {}

# table files written by ngspice's wrdata or by a deck's echo lines
proc measure::read_table {path {columns 0}} {
    if {![file exists $path]} {
        error "measure: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set rows {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set row {}
        foreach word [regexp -all -inline {\S+} $line] {
            if {![string is double -strict $word]} {
                error "measure: unparsed line in $path: $line"
            }
            lappend row [expr {double($word)}]
        }
        if {$columns > 0 && [llength $row] != $columns} {
            error "measure: $path has [llength $row] columns where $columns are expected: $line"
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "measure: $path holds no data"
    }
    return $rows
}

proc measure::column {rows index} {
    set values {}
    foreach row $rows {
        lappend values [lindex $row $index]
    }
    return $values
}

# gaussian elimination with partial pivoting
proc measure::solve {matrix vector} {
    set n [llength $vector]
    for {set i 0} {$i < $n} {incr i} {
        lset matrix $i [concat [lindex $matrix $i] [lindex $vector $i]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) < 1e-300} {
            error "measure: singular fit, the data do not determine every unknown"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
        }
        set head [lindex $matrix $col]
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} {
                continue
            }
            set factor [expr {[lindex $matrix $row $col] / [lindex $head $col]}]
            set updated {}
            foreach a [lindex $matrix $row] b $head {
                lappend updated [expr {$a - $factor * $b}]
            }
            lset matrix $row $updated
        }
    }
    set solution {}
    for {set i 0} {$i < $n} {incr i} {
        lappend solution [expr {[lindex $matrix $i $n] / [lindex $matrix $i $i]}]
    }
    return $solution
}

# least squares over rows of {regressors... value}
proc measure::least_squares {rows} {
    set n [expr {[llength [lindex $rows 0]] - 1}]
    if {[llength $rows] <= $n} {
        error "measure: [llength $rows] points cannot fit $n unknowns"
    }
    set normal {}
    set right {}
    for {set i 0} {$i < $n} {incr i} {
        lappend normal [lrepeat $n 0.0]
        lappend right 0.0
    }
    foreach row $rows {
        set y [lindex $row end]
        for {set i 0} {$i < $n} {incr i} {
            set xi [lindex $row $i]
            lset right $i [expr {[lindex $right $i] + $xi * $y}]
            for {set j 0} {$j < $n} {incr j} {
                lset normal $i $j [expr {[lindex $normal $i $j] + $xi * [lindex $row $j]}]
            }
        }
    }
    return [measure::solve $normal $right]
}

# One amplitude and one phase serve both modes: I reads amp*cos(phi - theta),
# Q reads amp*sin(phi - theta), each with its own offset. A Q path that is
# inverted or late therefore cannot hide in a phase of its own.
proc measure::cosine_fit {points_i points_q} {
    set pi [expr {acos(-1.0)}]
    set modes {}
    if {[llength $points_i] > 0} {
        lappend modes i
    }
    if {[llength $points_q] > 0} {
        lappend modes q
    }
    if {[llength $modes] == 0} {
        error "measure: no points to fit"
    }
    set rows {}
    foreach mode $modes {
        set points [set points_$mode]
        foreach point $points {
            if {[llength $point] != 2} {
                error "measure: a point is {phase value}, not {$point}"
            }
            lassign $point degrees value
            set phi [expr {$degrees * $pi / 180.0}]
            set offsets {}
            foreach other $modes {
                lappend offsets [expr {$other eq $mode ? 1.0 : 0.0}]
            }
            if {$mode eq "i"} {
                lappend rows [concat [expr {cos($phi)}] [expr {sin($phi)}] $offsets $value]
            } else {
                lappend rows [concat [expr {sin($phi)}] [expr {-cos($phi)}] $offsets $value]
            }
        }
    }
    set solution [measure::least_squares $rows]
    lassign $solution a b
    set amplitude [expr {hypot($a, $b)}]
    if {$amplitude <= 0.0} {
        error "measure: the fit found no signal"
    }
    set theta [expr {atan2($b, $a) * 180.0 / $pi}]
    set worst 0.0
    foreach row $rows {
        set model 0.0
        foreach x [lrange $row 0 end-1] c $solution {
            set model [expr {$model + $x * $c}]
        }
        set residual [expr {abs([lindex $row end] - $model)}]
        if {$residual > $worst} {
            set worst $residual
        }
    }
    set error_pct [expr {100.0 * $worst / $amplitude}]

    # an output of the wrong sign fits as a phase near 180 degrees
    set sign_ok [expr {abs($theta) < 90.0}]
    if {!$sign_ok} {
        set error_pct [expr {max($error_pct, 200.0)}]
    }
    set result [dict create amplitude $amplitude theta_deg $theta error_pct $error_pct sign_ok $sign_ok]
    foreach mode $modes c [lrange $solution 2 end] {
        dict set result offset_$mode $c
    }
    return $result
}

# deviation from the line through the end points, in % of the largest output
proc measure::endpoint_nonlinearity {points} {
    if {[llength $points] < 3} {
        error "measure: a line through the end points needs at least three points"
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] x0 y0
    lassign [lindex $points end] x1 y1
    if {$x1 == $x0} {
        error "measure: the end points have the same amplitude"
    }
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set full_scale [expr {abs($slope * $x1)}]
    if {$full_scale == 0.0} {
        error "measure: the output does not move with the input"
    }
    set worst 0.0
    foreach point $points {
        lassign $point x y
        set deviation [expr {abs($y - ($y0 + $slope * ($x - $x0)))}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return [expr {100.0 * $worst / $full_scale}]
}

# fall of the incremental gain from the lowest two amplitudes to the highest
# two, in %; differences leave out any offset at the output
proc measure::compression {points} {
    if {[llength $points] < 3} {
        error "measure: a compression needs at least three points"
    }
    set points [lsort -real -index 0 $points]
    lassign [lindex $points 0] x0 y0
    lassign [lindex $points 1] x1 y1
    lassign [lindex $points end-1] x2 y2
    lassign [lindex $points end] x3 y3
    if {$x1 == $x0 || $x3 == $x2} {
        error "measure: two points have the same amplitude"
    }
    set low [expr {double($y1 - $y0) / ($x1 - $x0)}]
    if {$low == 0.0} {
        error "measure: the output does not move with the input"
    }
    set high [expr {double($y3 - $y2) / ($x3 - $x2)}]
    return [expr {100.0 * (1.0 - $high / $low)}]
}

# Loop gain T(f) with T > 0 at low frequency: the margin is 180 degrees plus
# the unwrapped phase where |T| first falls through 1, taken within ±180.
proc measure::phase_margin {rows} {
    set pi [expr {acos(-1.0)}]
    if {[llength $rows] < 2} {
        error "measure: a loop gain needs at least two frequencies"
    }
    set previous ""
    set unwrapped {}
    set magnitudes {}
    set logf {}
    foreach row $rows {
        if {[llength $row] != 3} {
            error "measure: a loop gain row is {frequency real imaginary}, not {$row}"
        }
        lassign $row f re im
        if {$f <= 0.0} {
            error "measure: frequency $f is not positive"
        }
        if {[llength $logf] > 0 && log10($f) <= [lindex $logf end]} {
            error "measure: frequencies must rise"
        }
        set phase [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase - $previous > 180.0} {
                set phase [expr {$phase - 360.0}]
            }
            while {$phase - $previous < -180.0} {
                set phase [expr {$phase + 360.0}]
            }
        }
        set previous $phase
        lappend unwrapped $phase
        lappend magnitudes [expr {hypot($re, $im)}]
        lappend logf [expr {log10($f)}]
    }
    if {abs([lindex $unwrapped 0]) > 45.0} {
        error "measure: the loop gain is not positive at the lowest frequency (phase [format %.1f [lindex $unwrapped 0]] deg)"
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        error "measure: the loop gain is below 1 at the lowest frequency"
    }
    for {set k 1} {$k < [llength $rows]} {incr k} {
        set m1 [lindex $magnitudes $k]
        if {$m1 < 1.0} {
            set m0 [lindex $magnitudes [expr {$k - 1}]]
            set d0 [expr {20.0 * log10($m0)}]
            set d1 [expr {20.0 * log10($m1)}]
            set share [expr {$d0 / ($d0 - $d1)}]
            set p0 [lindex $unwrapped [expr {$k - 1}]]
            set p1 [lindex $unwrapped $k]
            set l0 [lindex $logf [expr {$k - 1}]]
            set l1 [lindex $logf $k]
            set crossover [expr {pow(10.0, $l0 + $share * ($l1 - $l0))}]
            set margin [expr {180.0 + $p0 + $share * ($p1 - $p0)}]

            # a loop whose phase rises through +180 deg before the crossover
            # (a right-half-plane pair in the broken loop) unwraps a full
            # turn up; the margin is the angle to -1, within +-180 deg
            set margin [expr {$margin - 360.0 * round($margin / 360.0)}]
            return [dict create margin_deg $margin crossover_hz $crossover]
        }
    }
    error "measure: the loop gain never falls below 1"
}

# loop gain at the lowest frequency of a {frequency real imaginary} table,
# which must be positive there
proc measure::dc_loop_gain {rows} {
    if {[llength $rows] < 2} {
        error "measure: a loop gain needs at least two frequencies"
    }
    set previous 0.0
    foreach row $rows {
        if {[llength $row] != 3 || ![string is double -strict [lindex $row 0]]} {
            error "measure: a loop gain row is {frequency real imaginary}, not {$row}"
        }
        if {[lindex $row 0] <= $previous} {
            error "measure: frequencies must rise and be positive"
        }
        set previous [lindex $row 0]
    }
    lassign [lindex $rows 0] f re im
    if {$re <= 0.0 || abs($im) > $re} {
        error "measure: the loop gain is not positive at the lowest frequency"
    }
    return [expr {hypot($re, $im)}]
}

# time after t0 from which v stays within tol of its mean over the last window
proc measure::settle_time {rows t0 tol window} {
    if {$tol <= 0.0 || $window <= 0.0} {
        error "measure: tolerance and window must be positive"
    }
    set t_end [lindex $rows end 0]
    if {$t_end - $window <= $t0} {
        error "measure: the record ends before the final window"
    }
    set sum 0.0
    set count 0
    foreach row $rows {
        lassign $row t v
        if {$t >= $t_end - $window} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    set final [expr {$sum / $count}]
    set settled $t0
    set previous_t ""
    foreach row $rows {
        lassign $row t v
        if {$previous_t ne "" && $t < $previous_t} {
            error "measure: time does not rise at $t"
        }
        set previous_t $t
        if {$t >= $t0 && abs($v - $final) > $tol} {
            set settled $t
        }
    }
    return [dict create settle [expr {$settled - $t0}] final $final]
}

# Peak-to-peak about the trend through the means of the first and last whole
# cycles, so a slow settling tail is not counted as ripple.
proc measure::ripple_pp {rows t_from t_to period} {
    if {$period <= 0.0 || $t_to - $t_from < 2.0 * $period} {
        error "measure: the window must hold two whole cycles"
    }
    set first [measure::average $rows $t_from [expr {$t_from + $period}]]
    set last [measure::average $rows [expr {$t_to - $period}] $t_to]
    set centre [expr {$t_from + 0.5 * $period}]
    set slope [expr {($last - $first) / ($t_to - $t_from - $period)}]
    set low Inf
    set high -Inf
    set count 0
    foreach row $rows {
        lassign $row t v
        if {$t >= $t_from && $t <= $t_to} {
            set residual [expr {$v - $first - $slope * ($t - $centre)}]
            set low [expr {min($low, $residual)}]
            set high [expr {max($high, $residual)}]
            incr count
        }
    }
    if {$count < 10} {
        error "measure: only $count samples between $t_from and $t_to"
    }
    return [expr {$high - $low}]
}

# trapezoidal mean of v between t_from and t_to
proc measure::average {rows t_from t_to} {
    if {$t_to <= $t_from} {
        error "measure: empty averaging window"
    }
    set area 0.0
    set previous ""
    foreach row $rows {
        lassign $row t v
        if {$previous ne ""} {
            lassign $previous ta va
            set a [expr {max($ta, $t_from)}]
            set b [expr {min($t, $t_to)}]
            if {$b > $a} {
                set slope [expr {($v - $va) / ($t - $ta)}]
                set vaa [expr {$va + $slope * ($a - $ta)}]
                set vbb [expr {$va + $slope * ($b - $ta)}]
                set area [expr {$area + 0.5 * ($vaa + $vbb) * ($b - $a)}]
            }
        }
        set previous $row
    }
    if {[lindex $rows 0 0] > $t_from || [lindex $rows end 0] < $t_to} {
        error "measure: the record does not cover $t_from to $t_to"
    }
    return [expr {$area / ($t_to - $t_from)}]
}

# gain codes 0 to 3 are 0, 6, 12 and 18 dB: worst step error against code 0,
# and the spread of the phase across the codes
proc measure::gain_steps {points} {
    set gains [dict create]
    set phases {}
    foreach point $points {
        if {[llength $point] != 3} {
            error "measure: a gain point is {code gain_db phase_deg}, not {$point}"
        }
        lassign $point value gain phase
        if {![string is double -strict $value] || $value != round($value) || $value < 0 || $value > 3} {
            error "measure: gain code $value is not 0 to 3"
        }
        set code [expr {int(round($value))}]
        if {[dict exists $gains $code]} {
            error "measure: gain code $code appears twice"
        }
        dict set gains $code $gain
        lappend phases $phase
    }
    foreach code {0 1 2 3} {
        if {![dict exists $gains $code]} {
            error "measure: gain code $code is missing"
        }
    }
    set worst 0.0
    foreach code {1 2 3} {
        set step [expr {[dict get $gains $code] - [dict get $gains 0]}]
        set error [expr {abs($step - 20.0 * log10(2.0) * $code)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    # phases near 180 degrees wrap: take each against the first
    set first [lindex $phases 0]
    set relative {}
    foreach phase $phases {
        set difference [expr {fmod($phase - $first, 360.0)}]
        if {$difference > 180.0} {
            set difference [expr {$difference - 360.0}]
        } elseif {$difference <= -180.0} {
            set difference [expr {$difference + 360.0}]
        }
        lappend relative $difference
    }
    set spread [expr {[tcl::mathfunc::max {*}$relative] - [tcl::mathfunc::min {*}$relative]}]
    return [dict create step_error_db $worst phase_spread_deg $spread]
}

# linear interpolation of column 1 at x, on rows sorted by column 0
proc measure::interpolate {rows x} {
    if {$x < [lindex $rows 0 0] || $x > [lindex $rows end 0]} {
        error "measure: $x lies outside the record"
    }
    set previous [lindex $rows 0]
    foreach row $rows {
        if {[lindex $row 0] >= $x} {
            lassign $previous x0 y0
            lassign $row x1 y1
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $row
    }
}

# integral of a power density {frequency density} from f_from to f_to
proc measure::integrate {rows f_from f_to} {
    if {$f_to <= $f_from} {
        error "measure: empty band"
    }
    set points [list [list $f_from [measure::interpolate $rows $f_from]]]
    foreach row $rows {
        if {[lindex $row 0] > $f_from && [lindex $row 0] < $f_to} {
            lappend points [lrange $row 0 1]
        }
    }
    lappend points [list $f_to [measure::interpolate $rows $f_to]]
    set total 0.0
    for {set k 1} {$k < [llength $points]} {incr k} {
        lassign [lindex $points [expr {$k - 1}]] fa sa
        lassign [lindex $points $k] fb sb
        if {$sa < 0.0 || $sb < 0.0} {
            error "measure: negative power density"
        }
        set total [expr {$total + 0.5 * ($sa + $sb) * ($fb - $fa)}]
    }
    return $total
}

# first frequency where a lowpass magnitude falls to 1/sqrt(2) of its first value
proc measure::corner_frequency {rows} {
    set target [expr {[lindex $rows 0 1] / sqrt(2.0)}]
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 1] <= $target} {
            lassign $previous f0 m0
            lassign $row f1 m1
            set share [expr {($m0 - $target) / ($m0 - $m1)}]
            return [expr {pow(10.0, log10($f0) + $share * (log10($f1) - log10($f0)))}]
        }
        set previous $row
    }
    error "measure: the magnitude never falls by 3 dB"
}

# A square LO of +-1 folds the power density at each odd harmonic k down with
# weight 8/(pi k)^2 (both sidebands); white noise keeps its density.
proc measure::folded_density {harmonics} {
    set pi [expr {acos(-1.0)}]
    set total 0.0
    set expected 1
    foreach row $harmonics {
        lassign $row k density
        if {$k != $expected} {
            error "measure: harmonic $k where $expected is expected"
        }
        set total [expr {$total + 8.0 / ($pi * $pi * $k * $k) * $density}]
        incr expected 2
    }
    if {$expected == 1} {
        error "measure: no harmonics"
    }
    return $total
}

# running mean over one period, so a disturbance repeated every LO cycle
# averages out; rows start one period into the record
proc measure::moving_average {rows period} {
    if {$period <= 0.0} {
        error "measure: the period must be positive"
    }
    set start [lindex $rows 0 0]
    if {[lindex $rows end 0] - $start < $period} {
        error "measure: the record is shorter than one period"
    }
    set cumulative [list 0.0]
    set times [list $start]
    set previous [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        lassign $previous ta va
        lassign $row tb vb
        if {$tb <= $ta} {
            error "measure: time does not rise at $tb"
        }
        lappend cumulative [expr {[lindex $cumulative end] + 0.5 * ($va + $vb) * ($tb - $ta)}]
        lappend times $tb
        set previous $row
    }
    set result {}
    set j 0
    set n [llength $times]
    for {set k 0} {$k < $n} {incr k} {
        set t [lindex $times $k]
        set back [expr {$t - $period}]
        if {$back < $start} {
            continue
        }
        while {[lindex $times [expr {$j + 1}]] < $back} {
            incr j
        }
        set t0 [lindex $times $j]
        set t1 [lindex $times [expr {$j + 1}]]
        set v0 [lindex $rows $j 1]
        set v1 [lindex $rows [expr {$j + 1}] 1]
        set share [expr {($back - $t0) / ($t1 - $t0)}]
        set v_back [expr {$v0 + $share * ($v1 - $v0)}]
        set area_back [expr {[lindex $cumulative $j] + 0.5 * ($v0 + $v_back) * ($back - $t0)}]
        lappend result [list $t [expr {([lindex $cumulative $k] - $area_back) / $period}]]
    }
    return $result
}

# a SPICE number with an optional scale suffix (20n, 1.5u, 10meg, 2e-8)
proc measure::spice_number {text} {
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> mantissa suffix]} {
        error "measure: '$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($mantissa)}]
    }
    # meg and mil before m
    if {[string match meg* $suffix]} {
        return [expr {$mantissa * 1e6}]
    }
    if {[string match mil* $suffix]} {
        return [expr {$mantissa * 25.4e-6}]
    }
    set scales {t 1e12 g 1e9 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set letter [string index $suffix 0]
    if {![dict exists $scales $letter]} {
        error "measure: '$text' has an unknown scale"
    }
    return [expr {$mantissa * [dict get $scales $letter]}]
}

# How far a figure moves when the time step is halved, against a tenth of
# its margin to the nearer limit at the step as built. Either limit may be
# empty.
proc measure::step_check {value halved low high} {
    set margins {}
    if {$low ne ""} {
        lappend margins [expr {$value - $low}]
    }
    if {$high ne ""} {
        lappend margins [expr {$high - $value}]
    }
    if {[llength $margins] == 0} {
        error "measure: a figure without a limit has no margin"
    }
    set margin [tcl::mathfunc::min {*}$margins]
    if {$margin <= 0.0} {
        error "measure: the figure $value does not meet its limit"
    }
    set move [expr {abs($halved - $value)}]
    return [dict create margin $margin move $move holds [expr {$move < 0.1 * $margin}]]
}

# A square wave of +-1 through an IF response H, multiplied by a square LO
# of +-1 and averaged: in phase the k-th odd harmonic adds 8/(pi k)^2 Re(H_k),
# and with the wave a quarter period ahead of the LO it adds
# -(-1)^((k-1)/2) 8/(pi k)^2 Im(H_k). Rows are {frequency re im} at odd
# multiples of the fundamental, and the sum stops at the last row.
proc measure::square_response {rows fundamental} {
    if {$fundamental <= 0} {
        error "measure: the fundamental must be positive, not $fundamental"
    }
    set pi [expr {acos(-1.0)}]
    set seen {}
    set in_phase 0.0
    set quadrature 0.0
    foreach row $rows {
        if {[llength $row] != 3} {
            error "measure: a harmonic is {frequency re im}, not {$row}"
        }
        lassign $row frequency re im
        set ratio [expr {$frequency / $fundamental}]
        set k [expr {int(round($ratio))}]
        if {abs($ratio - $k) > 1e-6 || $k < 1 || $k % 2 == 0} {
            error "measure: $frequency Hz is no odd harmonic of $fundamental Hz"
        }
        if {[lsearch -exact $seen $k] >= 0} {
            error "measure: harmonic $k appears twice"
        }
        lappend seen $k
        set weight [expr {8.0 / ($pi * $pi * $k * $k)}]
        set sign [expr {($k - 1) / 2 % 2 == 0 ? 1.0 : -1.0}]
        set in_phase [expr {$in_phase + $weight * $re}]
        set quadrature [expr {$quadrature - $sign * $weight * $im}]
    }
    if {[lsearch -exact $seen 1] < 0} {
        error "measure: no fundamental among the harmonics"
    }
    return [dict create in_phase $in_phase quadrature $quadrature]
}

# Test-mode injection: readings {tq iq vout} for the states 0 0, 1 1 and
# 1 0, read against the square-wave response of the IF times the lowpass
# gain and the injected amplitude. The in-phase errors are ratios to the
# expected reading, so a reading of the wrong sign is 200% off; the
# quadrature reading is in % of the expected full reading.
proc measure::injection {harmonics fundamental readings gain_lp out_zero amplitude} {
    set response [measure::square_response $harmonics $fundamental]
    set full [expr {$gain_lp * $amplitude * [dict get $response in_phase] + $out_zero}]
    set quadrature [expr {$gain_lp * $amplitude * [dict get $response quadrature] + $out_zero}]
    if {abs($full) < 1e-12} {
        error "measure: the chain's square-wave response is zero"
    }
    foreach row $readings {
        if {[llength $row] != 3} {
            error "measure: a reading is {tq iq vout}, not {$row}"
        }
        lassign $row tq iq vout
        set key [format %d%d [expr {int($tq)}] [expr {int($iq)}]]
        if {[info exists vout_$key]} {
            error "measure: state tq $tq iq $iq is read twice"
        }
        set vout_$key $vout
    }
    foreach key {00 11 10} {
        if {![info exists vout_$key]} {
            error "measure: no reading for tq [string index $key 0] iq [string index $key 1]"
        }
    }
    set scale [expr {abs($full)}]
    return [dict create \
        i_mv [expr {1000.0 * $vout_00}] \
        q_mv [expr {1000.0 * $vout_11}] \
        quad_mv [expr {1000.0 * $vout_10}] \
        expected_mv [expr {1000.0 * $full}] \
        expected_quad_mv [expr {1000.0 * $quadrature}] \
        i_error_pct [expr {100.0 * ($vout_00 / $full - 1.0)}] \
        q_error_pct [expr {100.0 * ($vout_11 / $full - 1.0)}] \
        quad_pct [expr {100.0 * abs($vout_10) / $scale}] \
        quad_error_pct [expr {100.0 * ($vout_10 - $quadrature) / $scale}]]
}

# the value farthest from zero, with its sign
proc measure::largest_magnitude {values} {
    if {[llength $values] == 0} {
        error "measure: no values"
    }
    set largest ""
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure: $value is not a number"
        }
        if {$largest eq "" || abs($value) > abs($largest)} {
            set largest $value
        }
    }
    return $largest
}

# Rows are {window_end average}, one LO period a window. The value before is
# the last window that ends by the change; the count is of windows after it
# up to the last one outside tol times |reference|. The record must end
# with two windows inside, or it cannot show that the average has settled.
proc measure::cycle_settling {rows change reference tol} {
    if {$tol <= 0.0} {
        error "measure: tolerance must be positive"
    }
    if {$reference == 0.0} {
        error "measure: a zero reference gives no relative band"
    }
    set band [expr {$tol * abs($reference)}]
    set before ""
    set after {}
    set previous ""
    foreach row $rows {
        if {[llength $row] != 2} {
            error "measure: a window is {end average}, not {$row}"
        }
        lassign $row end average
        if {$previous ne "" && $end <= $previous} {
            error "measure: window ends do not rise at $end"
        }
        set previous $end
        if {$end <= $change} {
            set before $average
        } else {
            lappend after $average
        }
    }
    if {$before eq ""} {
        error "measure: no window ends before the change at $change"
    }
    if {[llength $after] < 2} {
        error "measure: fewer than two windows after the change at $change"
    }
    set cycles 0
    set index 0
    foreach average $after {
        incr index
        if {abs($average - $reference) > $band} {
            set cycles $index
        }
    }
    if {$cycles > [llength $after] - 2} {
        error "measure: the average is not settled within the record ($cycles of [llength $after] windows outside the band)"
    }
    return [dict create before $before cycles $cycles after $after]
}

# Time for a first-order lowpass with time constant tau to come within tol
# of its new input after the input steps from before to after, counted from
# the step plus a delay (the cycles the mixer average takes).
proc measure::pins_settle {before after tau tol delay} {
    if {$tau <= 0.0 || $tol <= 0.0} {
        error "measure: time constant and tolerance must be positive"
    }
    if {$after == 0.0} {
        error "measure: a zero final value gives no relative band"
    }
    set ratio [expr {abs($after - $before) / ($tol * abs($after))}]
    if {$ratio <= 1.0} {
        return $delay
    }
    return [expr {$delay + $tau * log($ratio)}]
}
