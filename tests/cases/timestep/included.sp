timestep case: step and tolerance in an included bench file
.include $ROOT/tests/cases/timestep/shared.spice
.end
