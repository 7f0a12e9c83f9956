noaquad interface_temp: vcm, the reference pin and the output common mode at rest, 18 dB
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=0 phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

.control
set num_threads=1
optran 1 1 1 1u 1m 0
op
let vcm_v = v(vcm)
let iref_pin_v = v(iref)
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print vcm_v iref_pin_v out_cm_mv
.endc
.end
