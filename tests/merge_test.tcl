source [file join [file dirname [info script]] .. scripts merge_extraction.tcl]
source [file join [file dirname [info script]] harness.tcl]

set cases [file join [file dirname [info script]] cases merge]
set extracted [merge::read [file join $cases cell.ext.spice]]
# the two device lines of Magic's .ext format that the merge reads
set ext {device msubckt sg13_lv_pmos 0 0 1 1 w=1000 l=200 "vdd" "in" 200 0 "out" 1000 0 "tail" 1000 0
device rsubckt rhigh 0 200 1 201 w=100 l=15000 "vss" "a_0_200#" 0 0 "out" 100 8600,372 "a_0_100#" 100 8600,372
}
set schematic [merge::read [file join $cases cell.sch.spice]]

# the device line of the merged netlist whose terminals are given
proc device {text terminals} {
    foreach line [split $text \n] {
        if {[lrange $line 1 4] eq $terminals} {
            return $line
        }
    }
    return ""
}

proc parameter {line key} {
    foreach token $line {
        if {[string match $key=* $token]} {
            return [merge::value [string range $token [string length $key=] end]]
        }
    }
    return -1
}

proc capacitance {text a b} {
    foreach line [split $text \n] {
        if {[string match C* $line] && [lsort [lrange $line 1 2]] eq [lsort [list $a $b]]} {
            return [lindex $line 3]
        }
    }
    return 0
}

# values
check value_micro {[near [merge::value 5u] 5e-6 1e-18]}
check value_milli {[near [merge::value 0.5m] 5e-4 1e-15]}
check value_mega {[near [merge::value 2meg] 2e6 1e-6]}
check value_plain {[near [merge::value 3e-15] 3e-15 1e-27]}
fails value_garbled {merge::value 5x} {*is not a number*}

# three fingers, one drawn the other way round, into one device
lassign [merge::netlist $extracted $ext $schematic] text fingers merged dummies capacitors
check counts {$fingers == 5 && $merged == 2 && $dummies == 1}
check header {[string match "*\n.subckt cell vdd vss in out bias\n*" $text]}
set pair [device $text {out in tail vdd}]
check pair_found {$pair ne ""}
check pair_width {[near [parameter $pair w] 15e-6 1e-12]}
check pair_length {[near [parameter $pair l] 1e-6 1e-12]}
check pair_fingers {[parameter $pair ng] == 3}
check pair_drain_area {[near [parameter $pair ad] 6e-12 1e-18]}
check pair_source_area {[near [parameter $pair as] 7e-12 1e-18]}
check pair_drain_perimeter {[near [parameter $pair pd] 18e-6 1e-12]}
check pair_source_perimeter {[near [parameter $pair ps] 20e-6 1e-12]}
check no_multiplier {[parameter $pair m] == -1}
set source [device $text {tail bias vdd vdd}]
check source_alone {$source ne "" && [parameter $source ng] == 1 && [near [parameter $source w] 4e-6 1e-12]}
check dummy_dropped {[device $text {vdd vdd vdd vdd}] eq ""}

# the resistor kept, its body's capacitance moved half to each end
check resistor_kept {[string match "*\nXD1 out a_0_100_ vss rhigh l=75u w=0.5u\n*" $text]}
check no_body_node {[string first a_0_200 $text] < 0}
check capacitor_count {$capacitors == 4}
check body_to_ground_out {[near [capacitance $text out vss] 101e-15 1e-20]}
check body_to_ground_far {[near [capacitance $text a_0_100_ vss] 1e-15 1e-20]}
check body_to_end {[near [capacitance $text a_0_100_ out] 0.5e-15 1e-20]}
check wiring_kept {[near [capacitance $text in tail] 3e-15 1e-20]}

# the same netlist whatever Magic's order and names
set shuffled [string map {"X4 tail bias" "X9 tail bias" "C3 in tail 3e-15\n" ""} $extracted]
set shuffled [string map {"X0 out in tail" "C3 in tail 3e-15\nX7 tail in out" "as=2p ps=6u w=5u l=1u\nX1 " "as=2p ps=6u w=5u l=1u\nX8 "} $shuffled]
set shuffled [string map {"ad=1p pd=4u as=2p ps=6u w=5u l=1u\nX8" "ad=2p pd=6u as=1p ps=4u w=5u l=1u\nX8"} $shuffled]
lassign [merge::netlist $shuffled $ext $schematic] reordered
check order_changed {$shuffled ne $extracted}
check same_netlist {$reordered eq $text}

# inputs that must stop the merge
fails unparsed_line {merge::netlist [string map {"C3 in tail 3e-15" "R1 in tail 1k"} $extracted] $ext $schematic} {*unparsed line*}
fails garbled_width {merge::netlist [string map {"w=4u" "w=4x"} $extracted] $ext $schematic} {*is not a number*}
fails missing_port {merge::netlist $extracted $ext [string map {bias clk} $schematic]} {*port clk*}
fails no_ends {merge::netlist [string map {.ends ""} $extracted] $ext $schematic} {*no .ends*}
fails multiplier {merge::netlist [string map {"w=4u l=2u" "w=4u l=2u m=2"} $extracted] $ext $schematic} {*m = 2*}
fails no_width {merge::netlist [string map {"w=4u " ""} $extracted] $ext $schematic} {*has no w*}
fails clashing_names {merge::netlist [string map {"C3 in tail" "C3 in_ in#"} $extracted] $ext $schematic} {*both become*}
fails garbled_resistor {merge::netlist $extracted [string map {{"a_0_200#" 0 0} {0 0}} $ext] $schematic} {*unparsed resistor*}
fails no_subckt_in_schematic {merge::netlist $extracted $ext "XM1 a b c d sg13_lv_pmos"} {*no .subckt*}
fails missing_file {merge::read [file join $cases absent.spice]} {*no such file*}

# the command leaves no netlist behind when it fails
set out [file join [pwd] build merge_test out.spice]
file mkdir [file dirname $out]
set extfile [file join [file dirname $out] cell.ext]
set channel [open $extfile w]
puts -nonewline $channel $ext
close $channel
file delete -force $out
set script [file join [file dirname [info script]] .. scripts merge_extraction.tcl]
set status [catch {exec tclsh $script [file join $cases absent.spice] $extfile \
    [file join $cases cell.sch.spice] $out 2>@1} message]
check command_fails {$status != 0 && ![file exists $out]}
set status [catch {exec tclsh $script [file join $cases cell.ext.spice] $extfile \
    [file join $cases cell.sch.spice] $out} message]
check command_writes {$status == 0 && [file exists $out] && [string match "*2 transistors*" $message]}

finish merge
