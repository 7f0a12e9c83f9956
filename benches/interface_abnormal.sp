noaquad interface_abnormal: missing reference and stopped LO, 18 dB, operating points and .ac
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=40m phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* added to the fixture's 10 uA sink, drawn out of the pin as well
idelta iref 0 dc 0

.control
set num_threads=1
optran 1 1 1 1u 1m 0

* stopped LO, lo_i held high and held low in I mode: the pins' DC and the
* 1 MHz ripple of a 40 mV input, which the mixer no longer chops
alterparam loihold=1
foreach level 1 0
  alterparam loilevel=$level
  reset
  op
  let held_{$level}_out_mv = 1000 * (v(outp) - v(outn))
  let held_{$level}_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  print held_{$level}_out_mv held_{$level}_cm_mv
  ac lin 1 1meg 1meg
  let ripple = 40 * mag(v(outp) - v(outn))
  let held_{$level}_ripple_mv = ripple
  print held_{$level}_ripple_mv
end

* missing reference: the sink at 10 nA, LO static
alter idelta dc = -9.99u
op
let supply_noref_ua = -1e6 * i(vdd)
let outp_noref_v = v(outp)
let outn_noref_v = v(outn)
let vcm_noref_v = v(vcm)
let iref_pin_noref_v = v(iref)
print supply_noref_ua outp_noref_v outn_noref_v vcm_noref_v iref_pin_noref_v
.endc
.end
