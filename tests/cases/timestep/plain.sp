timestep case: step in the deck itself
.param max_step=20n
.end
