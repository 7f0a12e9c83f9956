noaquad test_inject: 20 mV square wave injected in the lo_i or lo_q phase, read in I and Q mode, 18 dB
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/lowpass_dc.spice
.param amp=0 phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* largest transient time step
.param max_step=20n
.csparam max_step={max_step}

.control
set num_threads=1
set wr_singlescale

* IF response at the odd harmonics of the LO, test pins low, LO static
ac lin 50 1meg 99meg
let h = (v(xdut.ifp) - v(xdut.ifn)) / (v(srcp) - v(srcn))
wrdata inject_harmonics.txt h

* injection in the lo_i phase read in I mode, in the lo_q phase read in Q
* mode and in I mode; the pins from the mixer average over whole LO cycles
echo "# tq iq vout" > inject_readings.txt
alterparam tin=1
foreach state 00 11 10
  let tq_value = floor($state / 10)
  let iq_value = $state - 10 * tq_value
  set tq_value = "$&tq_value"
  set iq_value = "$&iq_value"
  alterparam tqs = $tq_value
  alterparam iqsel = $iq_value
  reset
  tran 10n 2u 0 $&max_step
  let vmix = v(xdut.mxp) - v(xdut.mxn)
  meas tran mix_avg avg vmix from=1u to=2u
  let vout = $gain_lp * mix_avg + $out_zero
  echo "$tq_value $iq_value $&vout" >> inject_readings.txt
  destroy all
end
echo "$gain_lp $out_zero" > inject_lowpass.txt
.endc
.end
