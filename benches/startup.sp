noaquad startup: 10 us supply ramp, at 0 dB and at 18 dB
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=0 phi=0 dcin=0 srccm=0.35 code1=0 code0=0 iqsel=0 fif=1meg
.param rampfrom=0 tramp=10u stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

.control
set num_threads=1
set wr_singlescale
foreach code 0 3
  let high = floor($code / 2)
  let low = $code - 2 * high
  alterparam code1 = $&high
  alterparam code0 = $&low
  reset
  tran 10n 50u 0 20n
  let cm_if = (v(xdut.ifp) + v(xdut.ifn)) / 2
  let cm_lp = (v(outp) + v(outn)) / 2
  let reference = v(vcm)
  wrdata startup_{$code}.txt cm_if cm_lp reference
end
.endc
.end
