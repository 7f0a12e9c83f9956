# Offset sample 17 stopped on its time step

With the testmode cell first in the chain, the offset bench's 30 mismatch
samples at typ ran 29 times and stopped once: sample 17 ended its 40 mV
transient at 3.75 us, on a lo_i edge, with "Timestep too small ... trouble
with node iref". The 29 other samples and every corner without mismatch ran.

The cause is numerical, not a fault of the circuit. A standalone rerun of the
sample's deck stopped at the same instant, and the same deck ran through with
a 100 kohm resistor added from the internal node tqb to vss, a node that no
signal of that transient reaches. The failing sample was therefore one
particular set of draws meeting the time-step control at an LO edge. The
10 uA reference legs, which looked like floating nodes while off, are held at
their rails through their own cascodes and were not the cause.

At that point the select gate of the cell still followed lo_i in normal
operation, adding switching events at every LO edge. The select is now
enabled only while tinj is high, so the cell is static in normal operation
and in the offset read. With that change all 30 samples ran (`signoff sim
signoff/noaquad.toml offset --corner typ --samples 30`). Because a new
instance moves every later mismatch draw, this cannot show that the change
removed the cause, and a later change of the netlist may meet another such
sample.
