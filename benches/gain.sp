noaquad gain: IF amplifier gain and phase at 1 MHz for the four codes, LO static
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=0 phi=0 dcin=0 srccm=0.35 code1=0 code0=0 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

.control
set num_threads=1
set wr_singlescale
echo "# code gain_db phase_deg" > gain_points.txt
foreach code 0 1 2 3
  let high = floor($code / 2)
  let low = $code - 2 * high
  alterparam code1 = $&high
  alterparam code0 = $&low
  reset
  ac lin 1 1meg 1meg
  let h = (v(xdut.ifp) - v(xdut.ifn)) / (v(srcp) - v(srcn))
  let gain_db = db(h)
  let phase_deg = 180 / pi * cph(h)
  echo "$code $&gain_db $&phase_deg" >> gain_points.txt

  * sweep around the IF for the datasheet's plot
  ac dec 20 100k 10meg
  let h = (v(xdut.ifp) - v(xdut.ifn)) / (v(srcp) - v(srcn))
  let gain_db = db(h)
  let phase_deg = 180 / pi * cph(h)
  wrdata gain_sweep_{$code}.txt gain_db phase_deg
end
.endc
.end
