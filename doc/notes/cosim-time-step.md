# Co-simulation of the DC step stopped on its time step

In the first CI run with the test-mode cell in its final form, cosim_dc_i
stopped with "Timestep too small ... cause unrecorded" at 87.7 us at typ and
61.7 us at slow, each on a lo_i edge in the middle of the DC step's settling.
The fast corner ran and read within its window. The other two co-simulation
decks, with the same options, ran at every corner. The same deck at typ
stopped at the same instant when rerun alone, so the stop is deterministic
and not a matter of load.

The cause is numerical. The co-simulation runs the chain with loose
tolerances (reltol 2e-3, vntol 1e-5, 100 ns largest step) to stay within its
run time, and gear integration with these settings could not pass that edge.
The project's own tolerances (reltol 1e-3 and tighter) ran through, but took
8 minutes at typ on a quiet machine, too long for a CI run. The same loose
tolerances with trapezoidal integration ran at typ, slow and fast, reading
0.015, 0.029 and 0.008 mV against the ±40 mV window, in about 5 minutes a
corner.

Fix: cosim_dc_i sets trapezoidal = 1, which benches/sequencer_cosim.spice
turns into `option method=trap`; cosim_offset and cosim_dc_q keep gear, with
which they ran at every corner in CI. A later change of the netlist may meet
another such edge in one of the three decks.
