# capacitance-only extraction of a flattened GDS, written as one flat subcircuit
crashbackups stop
set cell $::env(CELL)
if {[catch {
    gds read $::env(FLAT_GDS)
    load $cell
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $cell.ext.spice
} problem]} {
    puts "extract.tcl: $problem"
    file delete -force $cell.ext.spice
}
quit -noprompt
