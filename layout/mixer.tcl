proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}

# the generator puts the lower left corner of a device's frame at the box,
# and the frame is 2.4 um by 5.18 um about the gate
proc device {type name x y} {
    box [expr {$x - 1.2}]um [expr {$y - 2.59}]um [expr {$x - 1.2}]um [expr {$y - 2.59}]um
    magic::gencell sg13g2::$type $name w 4 l 1 nf 1 guard 1
}

drc off
load mixer
snap internal

# floorplan
# Each column is one transmission gate and the rows mirror about x = 6, which
# swaps ifp with ifn and mxp with mxn and keeps lo and lob in place. The
# lo pair and the lob pair of each row are then centred on the same axis.
set pitch 2.4
set pmos_row 7.0
set stubs {{} {ifp mxn} {ifp mxp} {mxn ifn} {mxp ifn} {}}
set nmos_names {DN1 MN3 MN1 MN2 MN4 DN2}
set pmos_names {DP1 MP3 MP1 MP2 MP4 DP2}
set nmos_gates {- lob lo lo lob -}
set pmos_gates {- lo lob lob lo -}

# switches and end dummies, guard rings abutted
for {set i 0} {$i < 6} {incr i} {
    set x [expr {$i * $pitch}]
    device sg13_lv_nmos [lindex $nmos_names $i] $x 0
    device sg13_lv_pmos [lindex $pmos_names $i] $x $pmos_row
}

# signal tracks on metal3
# Both rows stack the inputs and outputs in the same order, so each riser
# below is equally long. The PMOS row takes lob on its upper pads, so each
# input lies next to lo in one row and next to lob in the other.
set left -4.4
set right 16.4
set tracks(nmos) {ifp 1.35 mxp 0.45 mxn -0.45 ifn -1.35 lo 2.22 lob -2.22}
set tracks(pmos) {ifp 1.35 mxp 0.45 mxn -0.45 ifn -1.35 lob 2.22 lo -2.22}
foreach row {nmos pmos} y0 [list 0 $pmos_row] {
    foreach {net dy} $tracks($row) {
        set y [expr {$y0 + $dy}]
        if {$net in {lo lob}} {
            rect metal3 $left [expr {$y - 0.1}] $right [expr {$y + 0.1}]
        } else {
            rect metal3 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
        }
        set ytrack($row,$net) $y
    }
}

# source and drain stubs down to the tracks
foreach row {nmos pmos} {
    for {set i 1} {$i < 5} {incr i} {
        set x [expr {$i * $pitch}]
        foreach side {-0.69 0.69} net [lindex $stubs $i] {
            set xs [expr {$x + $side}]
            set y $ytrack($row,$net)
            rect via2 [expr {$xs - 0.1}] [expr {$y - 0.1}] [expr {$xs + 0.1}] [expr {$y + 0.1}]
        }
    }
}

# gate pads to the lo and lob tracks
foreach row {nmos pmos} y0 [list 0 $pmos_row] gates [list $nmos_gates $pmos_gates] {
    for {set i 1} {$i < 5} {incr i} {
        set x [expr {$i * $pitch}]
        set net [lindex $gates $i]
        set y $ytrack($row,$net)
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# risers joining the rows on metal2
# Each input and output rises at one end only, in mirror order, and the LO
# rises at both ends so every gate is fed alike.
set risers {lo -4.1 lob -3.4 ifp -2.7 mxp -2.0 mxn 14.0 ifn 14.7 lob 15.4 lo 16.1}
foreach {net x} $risers {
    set y1 $ytrack(nmos,$net)
    set y2 $ytrack(pmos,$net)
    if {$y1 > $y2} {
        lassign [list $y1 $y2] y2 y1
    }
    rect metal2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    foreach y [list $y1 $y2] {
        rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

# dummies tied off on metal1
# Source, drain and gate go to their own guard ring, so netgen drops them.
foreach y0 [list 0 $pmos_row] {
    foreach i {0 5} {
        set x [expr {$i * $pitch}]
        rect metal1 [expr {$x - 1.28}] [expr {$y0 - 0.3}] [expr {$x - 0.54}] [expr {$y0 + 0.3}]
        rect metal1 [expr {$x + 0.54}] [expr {$y0 - 0.3}] [expr {$x + 1.28}] [expr {$y0 + 0.3}]
        rect metal1 [expr {$x - 1.28}] [expr {$y0 + 2.115}] [expr {$x + 0.44}] [expr {$y0 + 2.325}]
    }
}

# ports
pin vss metal1 -1.28 -0.3 -1.12 0.3
pin vdd metal1 -1.28 [expr {$pmos_row - 0.3}] -1.12 [expr {$pmos_row + 0.3}]
foreach {net x} [lrange $risers 0 11] {
    set y [expr {($ytrack(nmos,$net) + $ytrack(pmos,$net)) / 2.0}]
    pin $net metal2 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

select top cell
puts "mixer bounding box [box values]"
save mixer
gds write mixer
quit -noprompt
