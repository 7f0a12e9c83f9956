# Merged extraction left the resistor bodies floating

The first merged netlist of ota_lp was written from Magic's flat
`ext2spice` output as it stands. In ota_lp's own offset bench at typ every
operating point reported "singular matrix: check node xdut.a_11910_880_",
gmin stepping and source stepping both failed, and ngspice fell back to a
transient operating point. The nominal offset (no mismatch) read 0.038 mV
against 0.000 mV from the netlist that signoff extracts.

The node is the body of an rhigh segment. Magic gives each poly resistor's
body a node of its own, to which it extracts the capacitance of the body to
the substrate and to the wires above it, while the resistor's device line
names only its two ends. Ten such nodes (eight rhigh segments and two rppd)
had capacitors and no DC path.

Fix: scripts/merge_extraction.tcl reads the body node and both ends of
every resistor from Magic's .ext file and moves each capacitor on a body
half to each end, summing capacitors that then fall in parallel. The merged
ota_lp keeps 1.1061 pF of Magic's 1.1075 pF (the rest is the half of each
body-to-end capacitor that shorts out), its operating points converge
without gmin stepping, and its nominal offset and output common mode read
-0.0000001 mV and -2.2704 mV against 0.0000008 mV and -2.2690 mV from
signoff's extraction (both at typ, ngspice run by hand on the
block_offset deck with the mismatch libraries left out).
