noaquad linearity at 0 dB: DC output against amplitude, 16 to 320 mV
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/lowpass_dc.spice
.param amp=320m phi=0 dcin=0 srccm=0.35 code1=0 code0=0 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* largest transient time step
.param max_step=20n
.csparam max_step={max_step}

.control
set num_threads=1

* 320 mV at 0 dB swings the IF output as 40 mV does at 18 dB
echo "# amplitude_v vout" > linearity_0db_points.txt
foreach amplitude 0.016 0.112 0.216 0.32
  alterparam amp=$amplitude
  reset
  tran 10n 2u 0 $&max_step
  let vmix = v(xdut.mxp) - v(xdut.mxn)
  meas tran mix_avg avg vmix from=1u to=2u
  let vout = $gain_lp * mix_avg + $out_zero
  echo "$amplitude $&vout" >> linearity_0db_points.txt
end
.endc
.end
