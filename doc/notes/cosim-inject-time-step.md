# Co-simulation of the Q injection stopped on its time step

The first runs of cosim_inject_q used gear integration, as cosim_offset and
cosim_dc_q do. At typ the run read 153.89 mV in 285 s. At slow it stopped
with "Timestep too small; time = 9.2499e-05, timestep = 1.25e-19: trouble
with node iref" on the lo_q edge at 92.5 us, while the output was still
settling towards the injection reading. With tq high the test cell's
commutator switches on every lo_q edge, and the 10 uA that the cell draws
from the reference mirrors steps with it. The iref pin is driven by an ideal
current source and carries only the diode-connected input of bias, so it is
a stiff node with almost no capacitance. With the co-simulation's loose
tolerances (reltol 2e-3, vntol 1e-5, 100 ns largest step) gear could not pass
that edge, as it could not pass an lo_i edge in the DC step in I mode
(doc/notes/cosim-time-step.md).

| integration | iref to ground | typ | slow |
|---|---|---|---|
| gear | none | 153.89 mV | stopped at 92.5 us (lo_q edge) |
| trapezoidal | none | stopped at 36.75 us (lo_i edge) | 167.34 mV |
| gear | 1 pF | | stopped at 116.5 us (lo_q edge) |
| trapezoidal | 1 pF | 153.91 mV | 167.35 mV |

Every stop was on node iref. A capacitor alone did not let gear through, and
the trapezoidal rule alone stopped at typ.

Fix: cosim_inject_q integrates by the trapezoidal rule (trapezoidal = 1,
which benches/sequencer_cosim.spice turns into `option method=trap`) and puts
1 pF from iref to ground, less than any package pin and tester lead give. The
capacitor sits in this deck only, so the other three co-simulations are
unchanged. The readings with and without it differ by 0.02 mV at typ and
0.01 mV at slow, where both ran. A later change of the netlist may meet
another such edge.

With the drawn cells' merged extractions the trapezoidal rule with 1 pF
stopped again at typ, at 36.75 us in CI of 69c7d98 and at 124.75 us on the
sorted netlist (doc/notes/merged-netlist-order.md), each on an lo_i edge.
On the sorted netlist (the first row from `signoff sim` at every corner, the
others by hand on the decks that it wrote):

| integration, iref to ground | typ | slow | fast |
|---|---|---|---|
| trapezoidal, 1 pF | stopped at 124.75 us | 166.65 mV | 142.91 mV |
| trapezoidal, 1 pF, reltol 1e-3 | stopped | | |
| trapezoidal with xmu 0.4, 1 pF | stopped | | |
| trapezoidal, 1 pF, 50 ns largest step | 155.75 mV | 166.60 mV | 142.86 mV |
| trapezoidal, 10 pF | 155.80 mV | 166.64 mV | 142.91 mV |
| gear, 1 pF | 155.75 mV | 166.84 mV | 142.84 mV |
| gear, 10 pF | 155.75 mV | 166.84 mV | 142.84 mV |

Fix: the deck integrates by gear with 10 pF from iref to ground, a tester
lead's capacitance, the pairing that ran at every corner with both
measures against the stiff node. The readings move by at most 0.2 mV
against the 125 to 185 mV window.
