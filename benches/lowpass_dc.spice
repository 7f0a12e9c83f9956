* Lowpass DC transfer G and intercept v_out0 from two operating points with
* the LO static (the crossed pair passes DC), and the chain's DC gain. The
* deck's own .control block runs after this one and reads $gain_lp,
* $out_zero and $chain_dc; the last operating point stays the current plot.

* A 10 us transient fallback leaves the lowpass unsettled (it read G = -0.30
* at slow), so a fallback, if one is still needed, runs for 1 ms, long enough
* to settle the lowpass, or stops the run.

.control
set num_threads=1
optran 1 1 1 1u 1m 0
alterparam amp=0
alterparam dcin=2m
reset
op
let mix = v(xdut.mxp) - v(xdut.mxn)
let out = v(outp) - v(outn)
set mix_a = "$&mix"
set out_a = "$&out"
alterparam dcin=-2m
reset
op
let mix = v(xdut.mxp) - v(xdut.mxn)
let out = v(outp) - v(outn)
let gain_lp = (out - $out_a) / (mix - $mix_a)
let out_zero = out - gain_lp * mix
let chain_dc = (out - $out_a) / (-4m)
set gain_lp = "$&gain_lp"
set out_zero = "$&out_zero"
set chain_dc = "$&chain_dc"
alterparam dcin=0
.endc
