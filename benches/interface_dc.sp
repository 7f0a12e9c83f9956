noaquad interface_dc: reference pin, input resistance, output range and drive at 10 uA, 18 dB
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/benches/lowpass_dc.spice
.param amp=0 phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* differential source for the DC sweep, connected in place of the fixture's
* source by swapping the 1 kohm resistors, because ngspice sweeps one source
vsweepcm sweepcm 0 dc {srccm}
vsweep sweep 0 dc 0
esweepp sweepp sweepcm sweep 0 0.5
esweepn sweepn sweepcm sweep 0 -0.5
rsweepp sweepp inp 1e12
rsweepn sweepn inn 1e12

.control
set num_threads=1
set pi2 = 6.283185307

* The .ac sources are 1 V differential behind 1 kohm a side. The LO is
* static (lo_i low, so the crossed pair passes DC), as in lowpass_dc.spice.
* Each state gives the chain's DC gain at 10 Hz, the IF gain at 1 MHz and
* the lowpass alone (pins over mixer outputs) at 10 Hz and 10 kHz.

* rest at 10 uA; the reset applies the dcin=0 that lowpass_dc.spice leaves
reset
op
let iref_pin_v = v(iref)
let vcm_v = v(vcm)
let out_cm_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
let out_rest_mv = 1000 * (v(outp) - v(outn))
let supply_static_ua = -1e6 * i(vdd)
print iref_pin_v vcm_v out_cm_mv out_rest_mv supply_static_ua
set out_rest = "$&out_rest_mv"

ac dec 1 10 1meg
if abs(frequency[5] - 1meg) > 1
  echo "interface_dc: unexpected .ac points"
  quit 1
end
let chain = real(v(outp) - v(outn))
let if_gain = mag(v(xdut.ifp) - v(xdut.ifn))
let lowpass = mag((v(outp) - v(outn)) / (v(xdut.mxp) - v(xdut.mxn)))
let rin_p = mag(v(inp) / ((v(srcp_step) - v(inp)) / 1k))
let rin_n = mag(v(inn) / ((v(srcn_step) - v(inn)) / 1k))
let dc_gain = chain[0]
let if_gain_1mhz = if_gain[5]
let tau_us = 1e6 * sqrt((lowpass[0] / lowpass[3])^2 - 1) / ($pi2 * 10k)
let rin_inp_18db_kohm = rin_p[5] / 1k
let rin_inn_18db_kohm = rin_n[5] / 1k
print dc_gain if_gain_1mhz tau_us rin_inp_18db_kohm rin_inn_18db_kohm
set dc_gain_10 = "$&dc_gain"

* compression of the DC transfer, outputs against the mixer outputs (the
* lowpass) and against the source (the chain), in each direction
alter rsp = 1e12
alter rsn = 1e12
alter rsweepp = 1k
alter rsweepn = 1k
* Where the IF amplifier limits first, the lowpass may never compress by
* 1 %: the largest output of the sweep and its compression are printed too.
foreach sign 1 -1
  if $sign > 0
    set side = pos
    dc vsweep 2.5m 125m 2.5m
  else
    set side = neg
    dc vsweep -2.5m -125m -2.5m
  end
  let out = v(outp) - v(outn)
  let mix = v(xdut.mxp) - v(xdut.mxn)
  let lowpass_compression = 1 - (out - $out_zero) / ($gain_lp * mix)
  let chain_compression = 1 - (out - $out_rest / 1000) / ($chain_dc * v(sweep))
  let last = length(out) - 1
  let out_end_{$side}_v = out[last]
  let lowpass_end_{$side}_pct = 100 * lowpass_compression[last]
  print out_end_{$side}_v lowpass_end_{$side}_pct
  if vecmax(lowpass_compression) > 0.01
    meas dc swing_{$side}_v find out when lowpass_compression=0.01
    meas dc outp_{$side}_v find v(outp) when lowpass_compression=0.01
    meas dc outn_{$side}_v find v(outn) when lowpass_compression=0.01
  end
  meas dc chain_swing_{$side}_v find out when chain_compression=0.01
end
alter rsp = 1k
alter rsn = 1k
alter rsweepp = 1e12
alter rsweepn = 1e12

* drive: 10 kohm a side in place of 100 kohm
alter rlp = 10k
alter rln = 10k
op
let out_cm_10k_mv = 1000 * ((v(outp) + v(outn)) / 2 - v(vcm))
print out_cm_10k_mv
ac dec 1 10 1meg
let chain = real(v(outp) - v(outn))
let dc_gain_10k = chain[0]
let gain_change_10k_pct = 100 * (dc_gain_10k / $dc_gain_10 - 1)
print gain_change_10k_pct
alter rlp = 100k
alter rln = 100k

* 0 dB
alterparam code1=0
alterparam code0=0
reset
ac lin 1 1meg 1meg
let rin_p = mag(v(inp) / ((v(srcp_step) - v(inp)) / 1k))
let rin_n = mag(v(inn) / ((v(srcn_step) - v(inn)) / 1k))
let rin_inp_0db_kohm = rin_p / 1k
let rin_inn_0db_kohm = rin_n / 1k
print rin_inp_0db_kohm rin_inn_0db_kohm
.endc
.end
