* model bench, whole chain: DC output at twelve input phases, 40 mV at
* 18 dB, in the mode that the deck's first .control block sets as $mode,
* into the file it names as $points, then the test mode's injection in the
* states that it lists as $injections (tq iq), into the file it names as
* $inject. The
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

* test mode: each state "tq iq" in the list $injections, if the deck's
* first .control block sets one
if $?injections
  echo "# tq iq vout" > $inject
  alterparam amp=0
  alterparam phi=0
  alterparam tin=1
  foreach state $injections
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
    echo "$tq_value $iq_value $&vout" >> $inject
  end
end
.endc
