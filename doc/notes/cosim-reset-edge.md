# sequencer never started in the co-simulation

The first co-simulation runs held rst_n low from time zero and released it
before the first clock edge. The sequencer never took start: busy stayed low
for the whole run, and no sample came. In Icarus the flip-flops reset only on
a falling edge of rst_n or on a clock edge while it is low, and a reset that
is low from the start of the run gives neither, so every register kept its
unknown initial value. ivlng passes unknown outputs to the bridges as low,
so nothing showed the state.

The tester now holds reset across the first clock edge (rst_n rises at
1.25 us, start spans the edge at 1.75 us). The Icarus reset test drives rst_n
from unknown to low, a falling edge, and checks every output before any
clock edge.
