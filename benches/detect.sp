noaquad detect: DC output against input phase, I and Q mode, full scale at 18 dB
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

alterparam amp=40m

* output from the mixer average over whole LO cycles
echo "# mode phase_deg vout" > detect_points.txt
foreach mode 0 1
  foreach phase 0 45 90 135 180 225 270 315
    alterparam iqsel=$mode
    alterparam phi=$phase
    reset
    tran 10n 2u 0 $&max_step
    let vmix = v(xdut.mxp) - v(xdut.mxn)
    meas tran mix_avg avg vmix from=1u to=2u
    let vout = $gain_lp * mix_avg + $out_zero
    echo "$mode $phase $&vout" >> detect_points.txt
  end
end
.endc
.end
