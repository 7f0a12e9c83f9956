noaquad power: supply power at full scale, 18 dB, I mode
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=40m phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

.control
set num_threads=1
tran 10n 2u 0 20n
let supply_power = -v(vdd) * i(vdd)
meas tran power_w avg supply_power from=1u to=2u
let power_mw = 1000 * power_w
print power_mw
.endc
.end
