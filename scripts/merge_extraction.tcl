# A drawn cell's netlist for simulation, from Magic's flat extraction: the
# fingers of each transistor merged into one device that carries their summed
# width, areas and perimeters with ng set to the finger count, shorted dummies
# dropped, and every other device and every wiring capacitor kept. Magic
# gives each poly resistor's body a node of its own that only capacitors
# reach, which leaves the DC solution singular, so the capacitance of a body
# is split equally between the resistor's two ends. The kit
# draws one mismatch sample per instance from its total width, so the merged
# device has the matching of the drawn fingers; copies with m would not.
namespace eval merge {
    variable transistors {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
}

# SPICE number with an optional scale suffix
proc merge::value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> number suffix]} {
        error "merge: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# logical lines, continuations joined, comments (Magic's $ **FLOATING too) dropped
proc merge::lines {text} {
    set lines {}
    foreach line [split $text \n] {
        regsub {\s\$.*} $line {} line
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "merge: continuation with nothing before it"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# name and ports of the first subcircuit of a netlist
proc merge::header {text} {
    foreach line [lines $text] {
        if {[string tolower [lindex $line 0]] eq ".subckt"} {
            return [list [lindex $line 1] [lrange $line 2 end]]
        }
    }
    error "merge: no .subckt line"
}

# a net name that ngspice takes; Magic's own names end in #
proc merge::netname {name} {
    return [regsub -all {[^A-Za-z0-9_]} $name _]
}

# body node and both ends of each resistor in Magic's .ext file
proc merge::bodies {ext} {
    set bodies {}
    foreach line [split $ext \n] {
        if {![string match "device rsubckt *" $line]} {
            continue
        }
        set names [lmap quoted [regexp -all -inline {"[^"]*"} $line] {string trim $quoted \"}]
        if {[llength $names] != 4} {
            error "merge: unparsed resistor: $line"
        }
        lassign $names substrate body first second
        dict set bodies $body [list $first $second]
    }
    return $bodies
}

# merged netlist text from Magic's extraction, its .ext file and the
# schematic's subcircuit line
proc merge::netlist {extracted ext schematic} {
    variable transistors
    lassign [header $schematic] cell ports

    set devices {}
    set capacitors {}
    set inside 0
    set ended 0
    foreach line [lines $extracted] {
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            if {$inside || $ended} {
                error "merge: a second .subckt"
            }
            set inside 1
            continue
        }
        if {$word eq ".ends"} {
            if {!$inside} {
                error "merge: .ends without .subckt"
            }
            set inside 0
            set ended 1
            continue
        }
        if {!$inside} {
            error "merge: line outside the subcircuit: $line"
        }
        switch -glob -- $word {
            x* {
                set nodes {}
                set params {}
                foreach token [lrange $line 1 end] {
                    if {[string first = $token] >= 0} {
                        lassign [split $token =] key number
                        dict set params [string tolower $key] $number
                    } else {
                        lappend nodes $token
                    }
                }
                if {[llength $nodes] < 2} {
                    error "merge: no model in: $line"
                }
                set model [lindex $nodes end]
                set nodes [lrange $nodes 0 end-1]
                lappend devices [list [lindex $line 0] $model $nodes $params]
            }
            c* {
                if {[llength $line] != 4} {
                    error "merge: unparsed capacitor: $line"
                }
                value [lindex $line 3]
                lappend capacitors $line
            }
            default {
                error "merge: unparsed line: $line"
            }
        }
    }
    if {!$ended} {
        error "merge: no .ends"
    }

    # body capacitance shared by the resistor's ends, parallel capacitors summed
    set bodies [bodies $ext]
    set shares {}
    foreach capacitor $capacitors {
        lassign $capacitor name a b number
        set farads [value $number]
        set ends {}
        foreach node [list $a $b] {
            if {[dict exists $bodies $node]} {
                lappend ends [lmap end [dict get $bodies $node] {list $end 0.5}]
            } else {
                lappend ends [list [list $node 1.0]]
            }
        }
        foreach first [lindex $ends 0] {
            foreach second [lindex $ends 1] {
                lassign $first x wx
                lassign $second y wy
                if {$x eq $y} {
                    continue
                }
                set pair [lsort [list $x $y]]
                set sum [expr {[dict exists $shares $pair] ? [dict get $shares $pair] : 0.0}]
                dict set shares $pair [expr {$sum + $farads * $wx * $wy}]
            }
        }
    }
    set nets {}
    foreach device $devices {
        lappend nets {*}[lindex $device 2]
    }
    dict for {pair farads} $shares {
        lappend nets {*}$pair
    }

    # names for ngspice, none of them taken twice
    set rename {}
    set taken {}
    foreach net [lsort -unique $nets] {
        set name [netname $net]
        if {[dict exists $taken $name]} {
            error "merge: nets [dict get $taken $name] and $net both become $name"
        }
        dict set taken $name $net
        dict set rename $net $name
    }
    foreach port $ports {
        if {![dict exists $rename $port]} {
            error "merge: port $port of $cell is not in the extraction"
        }
    }

    # fingers grouped by model, length, gate, bulk and the pair of diffusions
    set groups {}
    set order {}
    set fingers 0
    set dummies 0
    set others {}
    foreach device $devices {
        lassign $device name model nodes params
        set nodes [lmap net $nodes {dict get $rename $net}]
        if {$model ni $transistors} {
            lappend others [list $name $model $nodes $params]
            continue
        }
        if {[llength $nodes] != 4} {
            error "merge: $name has [llength $nodes] terminals"
        }
        foreach key {w l} {
            if {![dict exists $params $key]} {
                error "merge: $name has no $key"
            }
        }
        if {[dict exists $params m] && [value [dict get $params m]] != 1} {
            error "merge: $name has m = [dict get $params m]"
        }
        lassign $nodes drain gate source bulk
        incr fingers
        if {$drain eq $source && ($gate eq $drain || $gate eq $bulk)} {
            incr dummies
            continue
        }
        set length [value [dict get $params l]]
        set key [list $model $length $gate $bulk [lsort [list $drain $source]]]
        set size {}
        foreach part {w ad as pd ps} {
            dict set size $part [expr {[dict exists $params $part] ? [value [dict get $params $part]] : 0.0}]
        }
        dict set size ng [expr {[dict exists $params ng] ? int([value [dict get $params ng]]) : 1}]
        if {![dict exists $groups $key]} {
            lappend order $key
            lassign [lindex $key 4] first second
            dict set groups $key [dict create drain $first source $second \
                w 0.0 ad 0.0 as 0.0 pd 0.0 ps 0.0 ng 0]
        }
        set group [dict get $groups $key]
        # a finger drawn the other way round adds its drain side to the source
        if {$drain eq [dict get $group drain]} {
            set map {w w ad ad as as pd pd ps ps ng ng}
        } else {
            set map {w w ad as as ad pd ps ps pd ng ng}
        }
        foreach {from to} $map {
            dict set group $to [expr {[dict get $group $to] + [dict get $size $from]}]
        }
        dict set groups $key $group
    }

    # Magic's order and names change from one extraction to the next, and
    # the kit draws mismatch by instance order, so every list is sorted and
    # renamed to give the same netlist each time
    set text "* $cell, Magic's extraction with its fingers merged by scripts/merge_extraction.tcl\n"
    append text "* $fingers fingers into [llength $order] transistors, $dummies shorted dummies dropped\n"
    append text ".subckt $cell [join $ports]\n"
    set index 0
    foreach key [lsort $order] {
        lassign $key model length gate bulk
        set group [dict get $groups $key]
        append text [format "XM%d %s %s %s %s %s w=%.6g l=%.6g ng=%d ad=%.6g as=%.6g pd=%.6g ps=%.6g\n" \
            [incr index] [dict get $group drain] $gate [dict get $group source] $bulk $model \
            [dict get $group w] $length [dict get $group ng] \
            [dict get $group ad] [dict get $group as] [dict get $group pd] [dict get $group ps]]
    }
    set lines {}
    foreach device $others {
        lassign $device name model nodes params
        set words [list {*}$nodes $model]
        foreach key [lsort [dict keys $params]] {
            lappend words $key=[dict get $params $key]
        }
        lappend lines [join $words]
    }
    set index 0
    foreach line [lsort $lines] {
        append text "XD[incr index] $line\n"
    }
    set lines {}
    dict for {pair farads} $shares {
        lassign $pair a b
        lappend lines [list [dict get $rename $a] [dict get $rename $b] $farads]
    }
    set index 0
    foreach line [lsort $lines] {
        lassign $line a b farads
        append text [format "C%d %s %s %.6g\n" [incr index] $a $b $farads]
    }
    append text ".ends $cell\n"
    return [list $text $fingers [llength $order] $dummies [dict size $shares]]
}

proc merge::read {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

if {[info exists argv0] && [file tail $argv0] eq "merge_extraction.tcl"} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh merge_extraction.tcl EXTRACTED.spice EXTRACTED.ext SCHEMATIC.spice OUT.spice"
        exit 2
    }
    lassign $argv extracted ext schematic out
    if {[catch {
        lassign [merge::netlist [merge::read $extracted] [merge::read $ext] [merge::read $schematic]] \
            text fingers merged dummies capacitors
        set channel [open $out.tmp w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $out.tmp $out
    } problem]} {
        file delete -force $out.tmp $out
        puts stderr $problem
        exit 1
    }
    puts "$out: $fingers fingers into $merged transistors, $dummies dummies dropped, $capacitors capacitors"
}
