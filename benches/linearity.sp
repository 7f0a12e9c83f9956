noaquad linearity: DC output against amplitude, 2 to 40 mV at 18 dB
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/lowpass_dc.spice
.param amp=40m phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* largest transient time step
.param max_step=20n
.csparam max_step={max_step}

.control
set num_threads=1

* output from the mixer average over whole LO cycles
echo "# amplitude_v vout" > linearity_points.txt
foreach amplitude 0.002 0.005 0.01 0.02 0.03 0.04
  alterparam amp=$amplitude
  reset
  tran 10n 2u 0 $&max_step
  let vmix = v(xdut.mxp) - v(xdut.mxn)
  meas tran mix_avg avg vmix from=1u to=2u
  let vout = $gain_lp * mix_avg + $out_zero
  echo "$amplitude $&vout" >> linearity_points.txt
end
.endc
.end
