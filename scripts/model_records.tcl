# Tables for the datasheet from the model with the parameters that a model
# bench run printed at each corner. Usage:
#   tclsh scripts/model_records.tcl RUN OUT
# where RUN holds model/CORNER/command.log and model/CORNER/model_chain.txt
# (a signoff run's spec folder) and OUT receives the tables.
source [file join [file dirname [info script]] model.tcl]

set corners {typ slow fast}

# figure names printed by the bench, model parameters and their scale
set figures {
    gain0 GAIN0 1.0 gain1 GAIN1 1.0 gain2 GAIN2 1.0 gain3 GAIN3 1.0
    theta0_deg THETA0 1.0 theta1_deg THETA1 1.0 theta2_deg THETA2 1.0 theta3_deg THETA3 1.0
    k_inj K_INJ 1.0 k_inj_q K_INJ_Q 1.0 lp_gain G 1.0 v_out0_mv V_OUT0 1e-3 tau_us TAU 1e-6
}

# test-mode readings at 18 dB: name iq tshort tinj tq lo_i lo_q
set readings {
    offset_read          0 1 0 0 2 2
    dc_step_i            0 1 1 0 2 2
    dc_step_q            1 1 1 0 2 2
    dc_step_lo_i_high    0 1 1 0 1 2
    dc_step_lo_i_low     0 1 1 0 0 2
    dc_step_lo_q_high    1 1 1 0 2 1
    dc_step_lo_q_low     1 1 1 0 2 0
    inject_i             0 0 1 0 2 2
    inject_q             1 0 1 1 2 2
    inject_q_read_i      0 0 1 1 2 2
    inject_i_read_q      1 0 1 0 2 2
    inject_i_lo_i_low    0 0 1 0 0 2
}

proc fail {message} {
    puts stderr "model_records: $message"
    exit 1
}

proc parameters {log} {
    global figures
    if {![file exists $log]} {
        error "no $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "$log: $name is not a number: $value"
            }
            dict set printed $name $value
        }
    }
    set result [dict create]
    foreach {figure name scale} $figures {
        if {![dict exists $printed $figure]} {
            error "$log prints no $figure"
        }
        dict set result $name [expr {[dict get $printed $figure] * $scale}]
    }
    return $result
}

proc run_model {parameters cases_text work} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set cases [file join $work cases.txt]
    set out [file join $work points.txt]
    set channel [open $cases w]
    puts -nonewline $channel $cases_text
    close $channel
    # the lowpass update is exact for a constant input, so a coarse step
    # gives the same settled readings in a fraction of the time
    set flags {-Pnoaquad_model_tb.STEP=1e-6 -Pnoaquad_model_tb.SETTLE=20}
    dict for {name value} $parameters {
        lappend flags -Pnoaquad_model_tb.$name=$value
    }
    set vvp [file join $work model_tb.vvp]
    exec iverilog -g2012 -o $vvp {*}$flags [file join $root model noaquad_model.sv] \
        [file join $root model noaquad_model_tb.sv] 2>@1
    exec vvp -n $vvp +cases=$cases +out=$out
    return [measure::column [measure::read_table $out 10] 9]
}

proc write_table {path header columns rows} {
    set channel [open $path w]
    foreach line $header {
        puts $channel "# $line"
    }
    puts $channel "# [join $columns { }]"
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

lassign $argv run out
if {$run eq "" || $out eq ""} {
    fail "usage: tclsh scripts/model_records.tcl RUN OUT"
}
set work [file join build model_records]
file mkdir $work $out

set phase_cases ""
for {set mode 0} {$mode <= 1} {incr mode} {
    for {set phase 0} {$phase < 360} {incr phase} {
        append phase_cases "$mode 3 40e-3 $phase 0 0 0 2 2\n"
    }
}
set amplitudes {}
for {set tenths 5} {$tenths <= 600} {incr tenths 5} {
    lappend amplitudes [expr {$tenths / 10.0}]
}
set amplitude_cases ""
foreach amplitude $amplitudes {
    append amplitude_cases "0 3 [expr {$amplitude * 1e-3}] 0 0 0 0 2 2\n"
}
set reading_cases ""
foreach {name iq tshort tinj tq lo_i lo_q} $readings {
    append reading_cases "$iq 3 0 0 $tshort $tinj $tq $lo_i $lo_q\n"
}

set phase_values [dict create]
set amplitude_values [dict create]
set reading_values [dict create]
set chain_values [dict create]
set parameter_values [dict create]
if {[catch {
    foreach corner $corners {
        set folder [file join $run model $corner]
        set values [parameters [file join $folder command.log]]
        dict set parameter_values $corner $values
        dict set phase_values $corner [run_model $values $phase_cases $work]
        dict set amplitude_values $corner [run_model $values $amplitude_cases $work]
        dict set reading_values $corner [run_model $values $reading_cases $work]
        set chain [measure::read_table [file join $folder model_chain.txt] 3]
        if {[llength $chain] != 24} {
            error "$folder/model_chain.txt holds [llength $chain] points where 24 are expected"
        }
        dict set chain_values $corner $chain
    }
} message]} {
    fail $message
}

set source $run
set header [list "generated by scripts/model_records.tcl from the model bench run in $source" \
    "model: model/noaquad_model.sv with the parameters that run printed at each corner"]

set rows {}
for {set phase 0} {$phase < 360} {incr phase} {
    set row [list $phase]
    foreach corner $corners {
        set values [dict get $phase_values $corner]
        lappend row [lindex $values $phase] [lindex $values [expr {360 + $phase}]]
    }
    lappend rows $row
}
write_table [file join $out model-phase.txt] \
    [concat $header [list "DC output (V) against input phase at 40 mV and 18 dB, I and Q mode"]] \
    {phase_deg i_typ q_typ i_slow q_slow i_fast q_fast} $rows

set rows {}
set index 0
foreach amplitude $amplitudes {
    set row [list $amplitude]
    foreach corner $corners {
        lappend row [lindex [dict get $amplitude_values $corner] $index]
    }
    lappend rows $row
    incr index
}
write_table [file join $out model-amplitude.txt] \
    [concat $header [list "DC output (V) against input amplitude at 0 degrees, 18 dB, I mode"]] \
    {amp_mv typ slow fast} $rows

set rows {}
set index 0
foreach {name iq tshort tinj tq lo_i lo_q} $readings {
    set row [list $name $iq $tshort $tinj $tq $lo_i $lo_q]
    foreach corner $corners {
        lappend row [lindex [dict get $reading_values $corner] $index]
    }
    lappend rows $row
    incr index
}
write_table [file join $out model-testmode.txt] \
    [concat $header [list "test-mode readings (V) at 18 dB; lo_i, lo_q: 2 running, 0 or 1 held at that level"]] \
    {reading iq tshort tinj tq lo_i lo_q typ slow fast} $rows

set rows {}
for {set k 0} {$k < 24} {incr k} {
    set point [lindex [dict get $chain_values typ] $k]
    set row [list [expr {int([lindex $point 0])}] [format %g [lindex $point 1]]]
    foreach corner $corners {
        set other [lindex [dict get $chain_values $corner] $k]
        if {[lrange $other 0 1] ne [lrange $point 0 1]} {
            fail "the chain's points differ in order between typ and $corner"
        }
        lappend row [lindex $other 2]
    }
    lappend rows $row
}
write_table [file join $out model-chain.txt] \
    [list "generated by scripts/model_records.tcl from the model bench run in $source" \
        "transistors (ota_lp and mixer extracted): DC output (V) at 40 mV and 18 dB; mode 0 is I, 1 is Q"] \
    {mode phase_deg typ slow fast} $rows

set rows {}
foreach {figure name scale} $figures {
    set row [list $name]
    foreach corner $corners {
        lappend row [format %.6g [dict get $parameter_values $corner $name]]
    }
    lappend rows $row
}
write_table [file join $out model-parameters.txt] \
    [list "generated by scripts/model_records.tcl from the model bench run in $source" \
        "model parameters (SI units, degrees) from the block simulations of that run"] \
    {parameter typ slow fast} $rows

puts "model_records: tables from $source in $out"
