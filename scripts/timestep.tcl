# usage: tclsh scripts/timestep.tcl CONFIG LIMITS BENCH...
source [file join [file dirname [info script]] measure.tcl]

proc read_text {path} {
    if {![file exists $path]} {
        error "timestep: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# rows of the limits file by figure
proc read_rows {path} {
    set rows [dict create]
    set row {}
    foreach line [concat [split [read_text $path] \n] {{[[end]]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $row figure]} {
                dict set rows [dict get $row figure] $row
            }
            set row [expr {$line eq {[[spec]]} ? [dict create min "" max ""] : {}}]
        } elseif {[regexp {^(name|figure|min|max)\s*=\s*"?([^"]*)"?\s*$} $line -> key value]} {
            dict set row $key $value
        }
    }
    return $rows
}

# the text of a deck with the files that it includes from $ROOT, read from
# the project's root
proc deck_text {deck} {
    set text [read_text $deck]
    foreach {line name} [regexp -all -inline -line {^\.include \$ROOT/(\S+)\s*$} $text] {
        append text \n [read_text $name]
    }
    return $text
}

# the value of one '.param NAME=VALUE' line of a deck and its includes, or
# "" where the deck has none
proc deck_param {deck name} {
    set found [regexp -all -inline -line "^\\.param $name=(\\S+)\\s*\$" [deck_text $deck]]
    if {[llength $found] > 2} {
        error "timestep: $deck has more than one line '.param $name=VALUE'"
    }
    return [lindex $found 1]
}

# the largest transient step a deck is built with
proc built_step {deck} {
    set step [deck_param $deck max_step]
    if {$step eq ""} {
        error "timestep: $deck needs exactly one line '.param max_step=VALUE'"
    }
    return $step
}

# reltol of the configuration's [spice] options
proc config_reltol {config} {
    if {![regexp -line {^\s*options\s*=\s*"[^"]*\mreltol=(\S+?)[\s"]} [read_text $config] -> reltol]} {
        error "timestep: $config sets no reltol in its options"
    }
    return $reltol
}

# fields of one line of values.csv, where a quoted field may hold commas
proc csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set k 0} {$k < $length} {incr k} {
        set char [string index $line $k]
        if {$quoted} {
            if {$char eq "\"" && [string index $line [expr {$k + 1}]] eq "\""} {
                append field \"
                incr k
            } elseif {$char eq "\""} {
                set quoted 0
            } else {
                append field $char
            }
        } elseif {$char eq "\""} {
            set quoted 1
        } elseif {$char eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "timestep: unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# one run of a bench, and the values of its row from values.csv (a row with
# a statistic over samples has one value at each side)
proc run_bench {config bench row out arguments} {
    set start [clock milliseconds]
    if {[catch {exec signoff sim $config $bench --corner typ -j 1 --out $out {*}$arguments >@ stdout 2>@ stderr} message]} {
        puts "timestep: $bench run failed: $message"
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set values {}
    set seen [dict create]
    foreach line [lrange [split [read_text [file join $out spec values.csv]] \n] 1 end] {
        if {[string trim $line] eq "" || [dict exists $seen $line]} {
            continue
        }
        dict set seen $line 1
        puts "timestep: $out: $line"
        set fields [csv_fields $line]
        if {[lindex $fields 0] eq $row} {
            set value [lindex $fields 2]
            if {![string is double -strict $value]} {
                error "timestep: the $bench run gave '$value' for row $row"
            }
            lappend values $value
        }
    }
    if {[llength $values] == 0} {
        error "timestep: the $bench run printed no value for row $row"
    }
    return [list $values $seconds]
}

# the procedures above are sourced by the tests too
if {![info exists argv0] || [file normalize $argv0] ne [file normalize [info script]]} {
    return
}

# the runs write to the same log, so keep the order of the lines
fconfigure stdout -buffering line

lassign $argv config limits
set benches [lrange $argv 2 end]
if {$config eq "" || $limits eq "" || [llength $benches] == 0} {
    puts stderr "timestep: usage: tclsh scripts/timestep.tcl CONFIG LIMITS BENCH..."
    exit 2
}

# the project's own rows sit in the configuration, the locked ones in the limits file
set rows [dict merge [read_rows $limits] [read_rows $config]]
set tight [config_reltol $config]
set report {}
set status 0
foreach bench $benches {
    set found {}
    dict for {figure row} $rows {
        if {[string match $bench.* $figure]} {
            lappend found $row
        }
    }
    if {[llength $found] != 1} {
        error "timestep: $bench has [llength $found] rows in $limits where one is expected"
    }
    set row [lindex $found 0]
    set name [dict get $row name]
    set deck benches/$bench.sp
    set step [measure::spice_number [built_step $deck]]
    set half [expr {$step / 2.0}]

    # the figure as built against the step halved, and against the
    # configuration's tolerance where the deck loosens its own
    set checks [list half [list --at max_step=$half] [format "%.3g" [expr {$step * 1e9}]]]
    set loose [deck_param $deck reltol_run]
    if {$loose ne ""} {
        lappend checks tight [list --at reltol_run=$tight] "reltol $loose"
    }
    set truncation [deck_param $deck trtol_run]
    if {$truncation ne ""} {
        lappend checks trtol7 [list --at trtol_run=7] "trtol $truncation"
    }
    lassign [run_bench $config $bench $name build/timestep/$bench {}] values seconds
    foreach {suffix arguments what} $checks {
        lassign [run_bench $config $bench $name build/timestep/${bench}_$suffix $arguments] others seconds_other
        if {[llength $values] != [llength $others]} {
            error "timestep: $bench gave [llength $values] values as built and [llength $others] with $suffix"
        }
        foreach value $values other $others {
            set check [measure::step_check $value $other [dict get $row min] [dict get $row max]]
            set verdict [expr {[dict get $check holds] ? "holds" : "MOVES"}]
            if {![dict get $check holds]} {
                set status 1
            }
            lappend report [format "%-11s %-11s %-12s %-6s %11.5g %11.5g %10.3g %10.3g  %-6s %7.0f %7.0f" \
                $bench $name $what $suffix $value $other [dict get $check move] \
                [expr {0.1 * [dict get $check margin]}] $verdict $seconds $seconds_other]
        }
    }
}

puts ""
puts "check at typ: figure as built, with the step halved (half), with the"
puts "configuration's reltol $tight where the deck sets its own (tight) and with"
puts "ngspice's default trtol of 7 where the deck sets its own (trtol7)"
puts [format "%-11s %-11s %-12s %-6s %11s %11s %10s %10s  %-6s %7s %7s" \
    bench row built_with check built other move tenth verdict built_s other_s]
puts [join $report \n]
exit $status
