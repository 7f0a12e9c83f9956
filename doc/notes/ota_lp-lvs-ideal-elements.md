# ota_lp: lvs refused the schematic's ideal elements

The first `signoff run signoff/ota_lp.toml` failed lvs before any comparison, because the schematic still held the two 0 V loop-break sources (Vprobep, Vproben) and the six estimated wire loads (CW1 to CW6, cparasitic). None of them can be drawn.

The loop-break sources moved into the stability bench on main, and the wire loads were dropped when the schematic was redrawn, since the extracted netlist now carries the real wiring capacitance (879 fF in all). The same run then matched 29 devices and 8 ports.
