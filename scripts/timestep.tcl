# usage: tclsh scripts/timestep.tcl CONFIG LIMITS BENCH...
source [file join [file dirname [info script]] measure.tcl]

# the runs write to the same log, so keep the order of the lines
fconfigure stdout -buffering line

lassign $argv config limits
set benches [lrange $argv 2 end]
if {$config eq "" || $limits eq "" || [llength $benches] == 0} {
    puts stderr "timestep: usage: tclsh scripts/timestep.tcl CONFIG LIMITS BENCH..."
    exit 2
}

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

# the largest transient step a deck is built with
proc built_step {deck} {
    set steps [regexp -all -inline -line {^\.param max_step=(\S+)\s*$} [read_text $deck]]
    if {[llength $steps] != 2} {
        error "timestep: $deck needs exactly one line '.param max_step=VALUE'"
    }
    return [lindex $steps 1]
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

set rows [read_rows $limits]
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
    set step [measure::spice_number [built_step benches/$bench.sp]]
    set half [expr {$step / 2.0}]

    lassign [run_bench $config $bench $name build/timestep/$bench {}] values seconds
    lassign [run_bench $config $bench $name build/timestep/${bench}_half [list --at max_step=$half]] halves seconds_half
    if {[llength $values] != [llength $halves]} {
        error "timestep: $bench gave [llength $values] values with its step as built and [llength $halves] halved"
    }
    foreach value $values halved $halves {
        set check [measure::step_check $value $halved [dict get $row min] [dict get $row max]]
        set verdict [expr {[dict get $check holds] ? "holds" : "MOVES"}]
        if {![dict get $check holds]} {
            set status 1
        }
        lappend report [format "%-11s %-11s %6.3g %11.5g %11.5g %10.3g %10.3g  %-6s %7.0f %7.0f" \
            $bench $name [expr {$step * 1e9}] $value $halved [dict get $check move] \
            [expr {0.1 * [dict get $check margin]}] $verdict $seconds $seconds_half]
    }
}

puts ""
puts "time-step check at typ: figure with the step as built and halved"
puts [format "%-11s %-11s %6s %11s %11s %10s %10s  %-6s %7s %7s" \
    bench row step_ns built halved move tenth verdict built_s half_s]
puts [join $report \n]
exit $status
