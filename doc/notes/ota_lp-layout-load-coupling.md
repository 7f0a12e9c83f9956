# ota_lp layout: unequal coupling of ap and an to cmx

The first extraction coupled an to cmx with 12.1 fF and ap with only 8.1 fF (capacitances of build/extracted/ota_lp.spice from `signoff extract signoff/ota_lp.toml ota_lp`, with M3 and M4 at 6/4.5 um). All four load gates sat on one cmx strap along the top pads, and that strap ended at the last via, so it ran beside the an drain strap for the whole row and beside the ap strap for half of it.

M3 gates now leave on a top strap and M4 gates on a bottom strap, each with its own drain strap beside it, and every gate strap runs the full row. The same extraction then gave 15.9 fF for ap and 13.2 fF for an. The remaining 2.7 fF did not move when the cmx trunk was put on the axis, and its source was not found. cmx is a common-mode node, so the difference only unbalances the first-stage common-mode loop, by about 2% of the 0.16 pF of CFP or CFN.
