* bench file of the timestep case
.param max_step=10n
.param reltol_run=1e-3
