timestep case: two steps
.param max_step=10n
.include $ROOT/tests/cases/timestep/shared.spice
.end
