noaquad test_dcstep: fixed 20 mV DC step read in I and Q mode with the LO running and with it held, 18 dB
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

* Each reading is taken against the offset read (tshort alone) in the same
* LO state, as a tester does: with the LO held, ota_if's own offset is no
* longer chopped and reaches the pins times eight.

* LO running: the mixer chops the step, and the pins read near zero
foreach mode 0 1
  alterparam iqsel=$mode
  foreach injection 0 1
    alterparam tsh=1
    alterparam tin=$injection
    reset
    tran 10n 2u 0 $&max_step
    let vmix = v(xdut.mxp) - v(xdut.mxn)
    meas tran mix_avg avg vmix from=1u to=2u
    let reading_mv = 1000 * ($gain_lp * mix_avg + $out_zero)
    set reading_{$injection} = "$&reading_mv"
    destroy all
  end
  let live_mv = $reading_1 - $reading_0
  if $mode eq 0
    set live_i_mv = "$&live_mv"
  else
    set live_q_mv = "$&live_mv"
  end
end
echo "live_i_mv = $live_i_mv"
echo "live_q_mv = $live_q_mv"

* selected LO held, lo_i high in I mode and lo_q low in Q mode: the straight
* pair passes the step as -8 x 20 mV and the crossed pair as +8 x 20 mV, so
* the pins read -/+ chain_dc x 20 mV (chain_dc < 0)
alterparam iqsel=0
alterparam loihold=1
alterparam loilevel=1
alterparam tin=0
reset
op
let offset_i = v(outp) - v(outn)
set offset_i = "$&offset_i"
alterparam tin=1
reset
op
let held_i_mv = 1000 * (v(outp) - v(outn) - $offset_i)
let expected_i_mv = -1000 * $chain_dc * 20m
let held_i_error_pct = 100 * (held_i_mv / expected_i_mv - 1)
print held_i_mv expected_i_mv held_i_error_pct

alterparam iqsel=1
alterparam loihold=0
alterparam loqhold=1
alterparam loqlevel=0
alterparam tin=0
reset
op
let offset_q = v(outp) - v(outn)
set offset_q = "$&offset_q"
alterparam tin=1
reset
op
let held_q_mv = 1000 * (v(outp) - v(outn) - $offset_q)
let expected_q_mv = 1000 * $chain_dc * 20m
let held_q_error_pct = 100 * (held_q_mv / expected_q_mv - 1)
print held_q_mv expected_q_mv held_q_error_pct
.endc
.end
