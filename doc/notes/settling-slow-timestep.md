# settling at slow stopped on its time step at reltol 2e-3

With reltol 2e-3 for its transient, the settling deck stopped at slow 88.75 us
into the run, at an edge of lo_i, with 'timestep too small ... trouble with
node "iref"' (CI on 2ccc337). settling_45 and the other corners ran. The run
before the IF side's new bias cell had passed at slow (0.2326 %). iref is the
PMOS cascodes' gate node, held by the rppd from pgate and the ideal 10 uA
sink, so it has no capacitance of its own beyond the gates. A 1 pF capacitor
from iref to ground stopped at the same time step, so the node's charge is
not the cause; the solver fails to converge there at the loose tolerance.

Fix: both settling decks run at reltol 1e-3. At slow this ran to the end
(0.2320 %, 747 s with three other runs on the machine). At typ, runs before
the IF side's changes read 0.0854 % at 1e-3 (with the earlier start state)
and 0.0864 % at 1e-4, well within a tenth of the margin
(doc/runs/timestep-tolerance.log has the 2e-3 and 1e-4 runs).
