# $isunknown on a concatenation in Icarus 13

The first version of model/noaquad_model.sv held its output at NaN whenever
`$isunknown({iq, g1, g0, tshort, tinj, tq, ...})` was true, and every reading
of the first model run came out NaN with all pins driven to 0 or 1.

Icarus 13 returns 1 from `$isunknown` of a concatenation of known scalars in
some elaborations (a three-bit `{a, b, c}` of 0, 1, 0 reads unknown, while a
declared three-bit vector of the same value reads known). The model now tests
the pins with a reduction, `(^{...}) === 1'bx`, which Icarus evaluates
correctly. tests/model_test.tcl runs the model on driven pins against its
equations, which catches an output held at NaN.
