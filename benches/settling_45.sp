noaquad settling_45: 20 to 40 mV amplitude step at 18 dB, input at 45 degrees
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/lowpass_dc.spice

.control
set phase = 45
.endc
.include $ROOT/benches/settling_step.spice
.end
