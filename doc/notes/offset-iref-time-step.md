# Offset sample stopped on its time step at node iref

With the merged extractions of ota_lp and the mixer, sample 13 of the
offset bench at typ stopped its first transient with "Timestep too small;
time = 7.49882e-07, timestep = 2.5e-20: trouble with node iref", on the
first lo_i edge. The other 29 samples ran. The transient's average then
read over an empty window, and the offset and test-mode rows of that sample
were not measured, which fails the gated offset row.

The fixture drove iref from an ideal current source, so the pin's only load
was the diode-connected input of bias. The node has almost no capacitance,
and the charge that an LO edge couples into the bias lines moves it faster
than gear can follow at reltol 1e-4. The co-simulation of the Q injection
met the same node (doc/notes/cosim-inject-time-step.md).

Fix: benches/fixture.spice puts 1 pF from iref to ground, less than a pad
and a tester lead give. Sample 13 then ran, and read -0.0792256 mV with
1 pF and -0.0792256 mV with 10 pF (ngspice by hand on the deck that signoff
wrote, mismatch sample 13 at typ). The offset read with the input shorted
moved by less than 0.0001 mV.

The capacitor also shortens the start-up figure at typ from 0.214 to
0.134 us, by hand on the startup deck of CI of 445b405 with and without it,
against the row's 20 us.
