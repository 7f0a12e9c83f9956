# ota_lp common-mode gain lost through the lowpass network

The first sizing with the CMFB on the load gates (tails MT 32u/0.5u and MCT 32u/0.5u, loads 12u/6u) gave an in-cell loop gain of only 136 at typ, against about 700 from the devices' gm and gds. The in-cell figure comes from a cell-level deck (ota_lp in its lowpass loop, a 0 V source between cms and the gate of MC2, not kept), schematic.

The lowpass returns half of the output common mode to the summing nodes through R2, which are the gates of the input pair. The pair's source follows them, and the 0.5 um tail (gds 3.1 uS) then gives more current when the output common mode falls. That current reaches ap and an and lowers the output further, so the network closes a positive common-mode loop of gain about 4 around the first stage, which divided the CMFB's gain. With R3 and R4 the first stage had a low common-mode impedance and this loop stayed near 0.03.

MT and MCT were lengthened to L = 1 um at the same W/L (64u/1u), which halves their gds and keeps the tail's vdsat. The in-cell gain rose to 228 at typ with the same loads, and reads 236, 103 and 652 at typ, slow and fast with the final sizes. lp_cm_outer_loop_max, the outer loop seen from the pins with the CMFB closed, stays at 0.025 to 0.036.
