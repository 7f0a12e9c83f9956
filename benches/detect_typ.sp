noaquad detect_typ: settled pins against the mixer average times the lowpass DC gain
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/lowpass_dc.spice
.param amp=40m phi=45 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

.control
set num_threads=1

alterparam amp=40m
reset

* 250 us is 15 time constants at typ
tran 10n 250u 0 20n
let vout = v(outp) - v(outn)
let vmix = v(xdut.mxp) - v(xdut.mxn)
meas tran out_pins avg vout from=246u to=250u
meas tran mix_avg avg vmix from=246u to=250u
let expected = $gain_lp * mix_avg + $out_zero
let full_scale = 2 / pi * abs($chain_dc) * 40m
let pin_error_pct = 100 * abs(out_pins - expected) / full_scale
print expected full_scale pin_error_pct
.endc
.end
