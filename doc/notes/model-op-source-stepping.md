# Model bench stopped on a converged operating point

In CI of 142fbad the model bench failed at slow: the first operating point
of model_chain_i and model_chain_q logged "Dynamic gmin stepping failed" and
"True gmin stepping failed", and benches/model.tcl stopped on the word
"failed". ngspice then went on to "Source stepping completed", so the point
was a converged DC solution, and the rest of both runs finished. The same
decks at typ and fast, and in earlier CI runs at slow with the netlist in
another order, converged by gmin stepping.

Fix: the log scan of benches/model.tcl passes over a failed gmin stepping
only where every operating point that started gmin stepping ended with a
completed stepping (dynamic gmin, true gmin or source). A failed source
stepping, a transient fallback, an error or a stopped time step still fail
the bench. On the logs of that CI the scan counts 12, 17 and 14 started and
12, 17 and 14 completed steppings (model_blocks, model_chain_i,
model_chain_q) at every corner.
