noaquad ripple: 1 and 2 MHz ripple at the pins, 40 mV at 18 dB, in phase and in quadrature, I and Q mode
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=40m phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* largest transient time step
.param max_step=20n
.csparam max_step={max_step}

.control
set num_threads=1
set wr_singlescale
foreach mode 0 1
  foreach phase 0 90
    alterparam iqsel=$mode
    alterparam phi=$phase
    reset
    tran 10n 20u 0 $&max_step
    let vout = v(outp) - v(outn)
    wrdata ripple_{$mode}_{$phase}.txt vout
  end
end
.endc
.end
