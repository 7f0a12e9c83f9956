# ota_lp layout: load straps too close to the gate strap

The first draw of layout/ota_lp.tcl stopped in its own spacing check, which holds every metal3, metal4 and metal5 wire it draws 0.215 um from wires of other nets. M3 and M4 were then 6/4.5 um, drawn as four 1.5 um fingers each, and the three drain straps (ap, vss, an) sat at 0.5 um pitch. The top strap came within 0.21 um of the gate strap on the gate pads just above the diffusion, which is the Metal3 spacing limit (M3.b), and rounding put it below.

The straps were moved to plus and minus 0.48 um, 0.23 um from the gate strap. The row then drew, and `signoff run signoff/ota_lp.toml --only drc` found no violation.
