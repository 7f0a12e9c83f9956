* model bench, whole chain: DC output at twelve input phases, 40 mV at
* 18 dB, in the mode that the deck's first .control block sets as $mode,
* into the file it names as $points. The
* output is the mixer average over whole LO cycles carried to the pins with
* G and v_out0 from lowpass_dc.spice, as in the detect bench.
.param amp=40m phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* largest transient time step
.param max_step=20n
.csparam max_step={max_step}

.control
set num_threads=1
alterparam amp=40m
alterparam iqsel=$mode
echo "# mode phase_deg vout" > $points
foreach phase 0 30 60 90 120 150 180 210 240 270 300 330
  alterparam phi=$phase
  reset
  tran 10n 2u 0 $&max_step
  let vmix = v(xdut.mxp) - v(xdut.mxn)
  meas tran mix_avg avg vmix from=1u to=2u
  let vout = $gain_lp * mix_avg + $out_zero
  echo "$mode $phase $&vout" >> $points
end
.endc
