# ifgain phase spread over its share at slow

The first cut had no trim across the ladder. The 18 dB code then led the 0 dB code by 1.62 degrees at 1 MHz at typ and by 1.79 degrees at slow (a cell-level deck with an ideal OTA stand-in, not kept), against the 1.7 degree share for ladder and gate parasitics. The cause is the substrate capacitance of the 347 um² rppd units, which the kit model lumps at the unit ends (about 37 fF a unit). The feedback current through k units lags by about ω·Ru·Cu times the sum of i(k − i)/k over the inner nodes, so the gain lead grows nearly with the square of the tap. The same lag took 24 degrees from the feedback factor at 11 MHz at 18 dB.

A 67 fF cap_cmim (CFP, CFN) now bridges the whole ladder from the output to tap 8, with its bottom plate on the output. It cancels the phase lead at 18 dB and adds about 0.25 degrees of lag at the lower codes, where it reaches the virtual ground through the unselected units. The spread is now 0.26 degrees at typ, 0.32 at slow and 0.30 at fast, and the feedback factor at 11 MHz at 18 dB has 4 to 7 degrees of lag.
