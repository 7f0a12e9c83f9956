noaquad ripple: 1 and 2 MHz ripple at the pins, 40 mV at 18 dB, in phase and in quadrature, I and Q mode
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

* lowpass started at the output that a short run predicts, with the summing
* nodes at the common mode, so that four LO cycles settle the ripple
.param start_p=0.35 start_n=0.35 start_cm=0.35
.ic v(outp)={start_p} v(outn)={start_n} v(xdut.xlp.sump)={start_cm} v(xdut.xlp.sumn)={start_cm}

.control
set num_threads=1
set wr_singlescale
let common = (v(outp) + v(outn)) / 2
set common = "$&common"
alterparam start_cm = $common
alterparam amp=40m
foreach mode 0 1
  foreach phase 0 90
    alterparam iqsel=$mode
    alterparam phi=$phase
    alterparam start_p = $common
    alterparam start_n = $common
    reset
    tran 10n 2u 0 $&max_step
    let vmix = v(xdut.mxp) - v(xdut.mxn)
    meas tran mix_short avg vmix from=1u to=2u
    let start = $gain_lp * mix_short + $out_zero
    let start_p = $common + start / 2
    let start_n = $common - start / 2
    alterparam start_p = $&start_p
    alterparam start_n = $&start_n
    reset
    tran 10n 6u 0 $&max_step
    let vout = v(outp) - v(outn)
    wrdata ripple_{$mode}_{$phase}.txt vout
    destroy all
  end
end
.endc
.end
