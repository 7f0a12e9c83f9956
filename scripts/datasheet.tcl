namespace eval datasheet {}

# one line of signoff's values.csv, whose fields may be quoted
proc datasheet::split_csv {line} {
    set fields {}
    set field ""
    set quoted 0
    set length [string length $line]
    for {set i 0} {$i < $length} {incr i} {
        set char [string index $line $i]
        if {$quoted} {
            if {$char eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} {
                    append field "\""
                    incr i
                } else {
                    set quoted 0
                }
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
        error "datasheet: unclosed quote in '$line'"
    }
    lappend fields $field
    return $fields
}

# rows of a values.csv as a dict: row -> list of {where value unit netlist}
proc datasheet::read_values {path} {
    if {![file exists $path]} {
        error "datasheet: no file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with signoff's header"
    }
    set values [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [datasheet::split_csv $line]
        if {[llength $fields] != 5} {
            error "datasheet: unparsed line in $path: $line"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} {
            error "datasheet: '$value' of $row in $path is no number"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    if {[dict size $values] == 0} {
        error "datasheet: $path holds no rows"
    }
    return $values
}

proc datasheet::number {value} {
    if {$value == 0} {
        return 0
    }
    set digits [expr {max(0, 2 - int(floor(log10(abs($value)))))}]
    set text [format "%.${digits}f" $value]
    if {[string index $text 0] eq "-"} {
        set text "\u2212[string range $text 1 end]"
    }
    return $text
}

# least, typical and greatest of one row; a sampled row gives its two
# 3-sigma bounds or one value a sample at typ, whose span stands in the
# typical column
proc datasheet::span {values row} {
    if {![dict exists $values $row]} {
        error "datasheet: row $row is not in the run"
    }
    set all {}
    set typical {}
    foreach entry [dict get $values $row] {
        lassign $entry where value
        lappend all $value
        if {[lindex [split $where " ,"] 0] eq "typ"} {
            lappend typical $value
        }
    }
    if {[llength $typical] == 0} {
        error "datasheet: row $row has no value at typ"
    }
    set typical [lsort -real $typical]
    if {[llength $typical] == 1} {
        set typ_text [datasheet::number [lindex $typical 0]]
    } else {
        set typ_text "[datasheet::number [lindex $typical 0]] to [datasheet::number [lindex $typical end]]"
    }
    set least [tcl::mathfunc::min {*}$all]
    set greatest [tcl::mathfunc::max {*}$all]
    if {[llength $all] == [llength $typical]} {
        return [list "" $typ_text ""]
    }
    return [list [datasheet::number $least] $typ_text [datasheet::number $greatest]]
}

# "name = value" lines of a command bench's log
proc datasheet::read_printed {path} {
    if {![file exists $path]} {
        error "datasheet: no file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set printed [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]
                && [string is double -strict $value]} {
            dict set printed $name $value
        }
    }
    return $printed
}

# a figure printed by a deck (run.log), its post script (post.log) or a
# command bench (command.log), in that order; empty if none printed it
proc datasheet::printed_value {folder name} {
    set logs {}
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {[file exists $path]} {
            lappend logs $path
        }
    }
    if {[llength $logs] == 0} {
        error "datasheet: no log in $folder"
    }
    foreach path $logs {
        set printed [datasheet::read_printed $path]
        if {[dict exists $printed $name]} {
            return [dict get $printed $name]
        }
    }
    return ""
}

# @row CONFIG ROW | text | limit | unit | source
# @param BENCH NAME | text | unit | scale
# @run anywhere in a line
proc datasheet::expand {template runs label} {
    set values [dict create]
    set output {}
    foreach line [split $template \n] {
        if {[regexp {^@row\s+(\S+)\s+(\S+)\s*\|(.*)$} $line -> config row rest]} {
            if {![dict exists $values $config]} {
                dict set values $config [datasheet::read_values [file join $runs $config spec values.csv]]
            }
            set cells [lmap cell [split $rest |] {string trim $cell}]
            if {[llength $cells] != 4} {
                error "datasheet: @row needs text, limit, unit and source: $line"
            }
            lassign $cells text limit unit source
            lassign [datasheet::span [dict get $values $config] $row] least typical greatest
            lappend output "| $text | $least | $typical | $greatest | $limit | $unit | $source |"
        } elseif {[regexp {^@param\s+(\S+)\s+(\S+)\s*\|(.*)$} $line -> bench name rest]} {
            set cells [lmap cell [split $rest |] {string trim $cell}]
            if {[llength $cells] != 3} {
                error "datasheet: @param needs text, unit and scale: $line"
            }
            lassign $cells text unit scale
            set row "| $text |"
            foreach corner {typ slow fast} {
                set value [datasheet::printed_value [file join $runs noaquad spec $bench $corner] $name]
                if {$value eq ""} {
                    error "datasheet: $bench at $corner printed no $name"
                }
                append row " [datasheet::number [expr {$value * $scale}]] |"
            }
            lappend output "$row $unit |"
        } elseif {[string index $line 0] eq "@"} {
            error "datasheet: unknown directive: $line"
        } else {
            lappend output [string map [list @run $label] $line]
        }
    }
    return [join $output \n]
}

# a whole file, or the part of one between the two marker lines
proc datasheet::splice {existing text template_path label} {
    set begin "<!-- begin generated by scripts/datasheet.tcl from $template_path -->"
    set end "<!-- end generated -->"
    set first [string first $begin $existing]
    set last [string first $end $existing]
    if {$first < 0 || $last < $first} {
        error "datasheet: no marker lines for $template_path"
    }
    set head [string range $existing 0 [expr {$first + [string length $begin]}]]
    set tail [string range $existing $last end]
    return "${head}Figures from $label.\n\n$text\n$tail"
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/datasheet.tcl TEMPLATE RUNS LABEL OUTPUT"
        exit 2
    }
    lassign $argv template_path runs label output_path
    set channel [open $template_path r]
    set template [read $channel]
    close $channel
    set text [datasheet::expand [string trimright $template] $runs $label]
    if {[file exists $output_path]} {
        set channel [open $output_path r]
        set existing [read $channel]
        close $channel
    } else {
        set existing ""
    }
    if {[string first "<!-- begin generated" $existing] >= 0} {
        set text [datasheet::splice $existing $text $template_path $label]
    } else {
        set text "<!-- generated by scripts/datasheet.tcl from $template_path, figures from $label -->\n$text\n"
    }
    set channel [open $output_path w]
    puts -nonewline $channel $text
    close $channel
}
