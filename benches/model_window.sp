noaquad model_window: the model bench's one-cycle mixer average against later windows
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/lowpass_dc.spice
.param amp=40m phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* largest transient time step, as in the model bench
.param max_step=20n
.csparam max_step={max_step}

* The model bench reads the mixer average over 1 to 2 us. Here the chain
* runs 4 us at 0 and 90 degrees in I mode, and the worst difference of that
* window from the 2 to 3, 3 to 4 and 2 to 4 us windows is printed in % of
* the full-scale mixer average, (2/pi) 8 40 mV.
.control
set num_threads=1
alterparam amp=40m
set worst = 0
foreach phase 0 90
  alterparam phi=$phase
  reset
  tran 10n 4u 0 $&max_step
  let vmix = v(xdut.mxp) - v(xdut.mxn)
  meas tran first avg vmix from=1u to=2u
  meas tran second avg vmix from=2u to=3u
  meas tran third avg vmix from=3u to=4u
  meas tran late avg vmix from=2u to=4u
  let spread = $worst
  foreach other second third late
    let difference = abs(first - $other)
    if difference > spread
      let spread = difference
    end
  end
  set worst = "$&spread"
end
let window_spread_pct = 100 * $worst / (2 / pi * 8 * 40m)
print window_spread_pct
.endc
.end
