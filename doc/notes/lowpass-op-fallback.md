# lowpass DC gain read from an unsettled transient at slow

Once the mixer was simulated from its extracted layout, the two operating points of benches/lowpass_dc.spice no longer converged at slow. ngspice then fell back to its default 10 us transient operating point, which ends long before the lowpass (25 us time constant at slow) has settled, and returned G = -0.30 and a chain gain of -2.5 in place of -1.00 and -8.1. The settling bench read 141% at slow with the new cells, and every bench that takes G from these points was exposed. With the mixer schematic (`--schematic`) the same points converged.

lowpass_dc.spice now sets `.option rshunt=1e12`, with which both points converge at slow (G = -0.995, the value of the mixer schematic), and sets the fallback to a 1 ms transient. That is long enough to settle the lowpass, and when it cannot finish it stops the run with an error, so an unsettled operating point can no longer become a figure. The shunts move the lowpass intercept at typ by 0.3 uV.

The figures come from a scratch deck (not kept) that includes lowpass_dc.spice and prints gain_lp, out_zero and chain_dc, run by `signoff sim` at slow and typ on the present tree.
