# ota_lp layout: unequal coupling of ap and an to cmx

The first extraction coupled an to cmx with 12.1 fF and ap with only 8.1 fF (wiring capacitances of the extracted ota_lp, from `signoff extract` against the schematic then on main, with M3 and M4 at 6/4.5 um). All four load gates sat on one cmx strap along the top pads, and that strap ended at the last via, so it ran beside the an drain strap for the whole row and beside the ap strap for half of it.

M3 gates now leave on a top strap and M4 gates on a bottom strap, each beside its own drain strap, and every gate strap runs the full row. With the loads at their present 18/3 um in six 3 um fingers each, `signoff extract signoff/ota_lp.toml ota_lp` gives 10.6 fF from ap and 10.1 fF from an to cmx.
