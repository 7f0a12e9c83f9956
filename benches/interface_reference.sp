noaquad interface_reference: the reference pin, vcm and the chain's gains from 8 to 12 uA, and vcm over temperature, 18 dB
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=0 phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* added to the fixture's 10 uA sink, drawn out of the pin as well
idelta iref 0 dc 0

.control
set num_threads=1
optran 1 1 1 1u 1m 0

* counter made before any analysis, in the constant plot, because a vector
* made while an .ac plot is current is complex and cannot index a list
let index = 1

* 8 and 12 uA at the corner's temperature; the .ac sources are 1 V
* differential behind 1 kohm a side, with the LO static
foreach current 8 12
  let delta = ($current - 10) * 1u
  alter idelta dc = $&delta
  op
  let vcm_{$current}ua_v = v(vcm)
  let iref_pin_{$current}ua_v = v(iref)
  print vcm_{$current}ua_v iref_pin_{$current}ua_v
  ac dec 1 10 1meg
  let chain = real(v(outp) - v(outn))
  let if_gain = mag(v(xdut.ifp) - v(xdut.ifn))
  let dc_gain_{$current}ua = chain[0]
  let if_gain_1mhz_{$current}ua = if_gain[5]
  print dc_gain_{$current}ua if_gain_1mhz_{$current}ua
end
alter idelta dc = 0

* 10 uA at three temperatures. The temperature is set here, in place of
* signoff's --at, so that the netlist is read once; at typ the figures were
* the same to five digits as those of --at temp=-40,27,85. Names cannot
* begin with a digit or hold a minus sign.
set labels = ( minus40c plus27c plus85c )
foreach celsius -40 27 85
  set label = $labels[$&index]
  option temp=$celsius
  op
  let vcm_{$label}_v = v(vcm)
  let iref_pin_{$label}_v = v(iref)
  let out_cm_{$label}_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
  print vcm_{$label}_v iref_pin_{$label}_v out_cm_{$label}_mv
  let index = index + 1
end
.endc
.end
