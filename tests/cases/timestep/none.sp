timestep case: no step
.param other=1
.end
