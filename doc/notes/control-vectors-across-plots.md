# Control vectors across plots in the test-mode benches

The first runs of test_inject and test_dcstep stopped with "no such
variable" and "RHS invalid" errors. A vector made with `let` belongs to the
plot that is current at that moment, and the next `op` or `tran` makes a new
plot whose expressions no longer see it. test_inject lost its state numbers
after `destroy all`, and test_dcstep lost the offset read of one operating
point in the next.

Every value that must outlive an analysis is now copied into a shell
variable (`set name = "$&vector"`) and read back as `$name`, as
benches/lowpass_dc.spice does for the lowpass gain. The loops still destroy
their plots, so a measurement that fails leaves no value behind and voids
the run.
