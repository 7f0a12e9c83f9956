# Merged netlist changed its order from one build to the next

CI of 69c7d98, whose circuits and benches are those of c391b34, failed:
cosim_inject_q at typ stopped with "Timestep too small; time = 3.6749e-05"
on an LO edge, where CI of c391b34 had run it at every corner. The decks
were the same, but the cells were not: Magic wrote the devices and
capacitors of each extraction in another order and under other names on
each run, and scripts/merge_extraction.tcl kept that order. The sorted
netlists of the two builds were identical, line for line.

A different order changes ngspice's matrix ordering, and so the round-off
that decides whether a marginal time step passes. It also changes which
mismatch draw each instance gets, since the kit draws them in instance
order: the mixer's injection row read -0.356 to +0.264 uV in one build and
-0.357 to +0.265 uV in the next, on the same layout.

Fix: the merge sorts the transistors by model, length, gate, bulk and
diffusion nets, names them XM1, XM2 and so on in that order, takes the
alphabetically first diffusion net as the drain, and sorts and renumbers
the other devices and the capacitors alike. Two builds from clean folders
now give netlists with the same checksum, and tests/merge_test.tcl checks
that a reordered, renamed and flipped extraction merges to the same text.
The co-simulation decks were then run at every corner on the sorted
netlist.
