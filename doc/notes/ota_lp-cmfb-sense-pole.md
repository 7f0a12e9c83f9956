# ota_lp common-mode margin 53 degrees at fast

With the new CMFB pair the lowpass's common-mode margin fell to 59.0 degrees at typ and 53.2 at fast (`signoff sim signoff/noaquad.toml stability --corner typ,fast --schematic`). The sense side MC2 is now 40u/1u, whose gate (about 0.35 pF) sits on cms behind the 445 kohm of the two sense resistors in parallel. That pole falls near 1 MHz, under the loop's crossover, and the 8u x 8u bypass capacitors (0.1 pF each) cancelled only part of it.

CSP and CSN were enlarged to 16u x 16u (0.4 pF each), so the capacitive divider from the outputs to cms passes about 0.7 of the output common mode above the pole. The margin at fast rose to 63.65 degrees with the extracted layout.
