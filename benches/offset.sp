noaquad offset: input-referred DC offset at 18 dB
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/lowpass_dc.spice
.param amp=0 phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* largest transient time step
.param max_step=20n
.csparam max_step={max_step}

.control
set num_threads=1

* mixer average over whole LO cycles, at rest and at full scale
alterparam amp=0
reset
tran 10n 2u 0 $&max_step
let vmix = v(xdut.mxp) - v(xdut.mxn)
meas tran mix_rest avg vmix from=1u to=2u
set mix_rest = "$&mix_rest"
alterparam amp=40m
reset
tran 10n 2u 0 $&max_step
let vmix = v(xdut.mxp) - v(xdut.mxn)
meas tran mix_signal avg vmix from=1u to=2u

let k_chain = $gain_lp * (mix_signal - $mix_rest) / 40m
let out_rest = $gain_lp * $mix_rest + $out_zero
let offset_mv = 1000 * out_rest / k_chain
let lowpass_gain = $gain_lp
print lowpass_gain k_chain out_rest offset_mv
set k_chain = "$&k_chain"
set offset_mv = "$&offset_mv"

* offset read: inputs off the pins and tied to vcm, same sample
alterparam amp=0
alterparam tsh=1
reset
tran 10n 2u 0 $&max_step
let vmix = v(xdut.mxp) - v(xdut.mxn)
meas tran mix_short avg vmix from=1u to=2u
let short_mv = 1000 * ($gain_lp * mix_short + $out_zero) / $k_chain
let short_error_mv = short_mv - $offset_mv
print short_mv short_error_mv
.endc
.end
