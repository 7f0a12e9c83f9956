noaquad interface_modes: mixer average over each LO cycle after a gain-code change, an I/Q change and an overload, 18 dB
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=40m phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=1 next0=1 tcode=2u

* largest transient time step, as in the offset bench, and the transients'
* own tolerance; against the configuration's 1e-4 it moved every cycle
* average at typ by less than 0.06 % and cut the run by a third
.param max_step=20n
.param reltol_run=1e-3
.csparam max_step={max_step}
.csparam reltol_run={reltol_run}

* The post script reads the cycle averages, the change times and the lowpass
* time constant from the files written here. Every window is one LO period.
.control
set num_threads=1
set pi2 = 6.283185307
echo "# gain_change_us iq_change_us overload_end_us" > mode_changes.txt
echo "2 2 5.75" >> mode_changes.txt

* lowpass time constant from the pins over the mixer outputs, LO static
ac dec 1 10 10k
let lowpass = mag((v(outp) - v(outn)) / (v(xdut.mxp) - v(xdut.mxn)))
let tau_us = 1e6 * sqrt((lowpass[0] / lowpass[3])^2 - 1) / ($pi2 * 10k)
print tau_us
echo "$&tau_us" > lowpass_tau.txt

* gain code 00 to 11 at 2 us, 40 mV at 0 degrees
alterparam code1=0
alterparam code0=0
reset
option reltol=$&reltol_run
tran 10n 5u 0 $&max_step
let high = v(vdd)[0]
set high = "$&high"
let vmix = v(xdut.mxp) - v(xdut.mxn)
echo "# window_end_us mix_v" > gain_cycles.txt
let cycle = 1
while cycle <= 5
  let from = (cycle - 1) * 1u
  let to = cycle * 1u
  meas tran cycle_avg avg vmix from=$&from to=$&to
  echo "$&cycle $&cycle_avg" >> gain_cycles.txt
  let cycle = cycle + 1
end

* I mode to Q mode at 2 us, 40 mV at 45 degrees; viq gets a ramp here,
* after the reset, because the fixture holds iq static
alterparam code1=1
alterparam code0=1
alterparam phi=45
reset
alter @viq[pwl] = [ 0 0 2u 0 2.002u $high ]
option reltol=$&reltol_run
tran 10n 5u 0 $&max_step
let vmix = v(xdut.mxp) - v(xdut.mxn)
echo "# window_end_us mix_v" > iq_cycles.txt
let cycle = 1
while cycle <= 5
  let from = (cycle - 1) * 1u
  let to = cycle * 1u
  meas tran cycle_avg avg vmix from=$&from to=$&to
  echo "$&cycle $&cycle_avg" >> iq_cycles.txt
  let cycle = cycle + 1
end

* 160 mV from the start, back to 40 mV at 5.75 us. The fixture's step
* source would hold its starting value as DC until the step, so it is given
* a phase of 0 and a start on a zero crossing of the input instead.
alterparam phi=0
alterparam amp=160m
reset
alter @vstepp[sin] = [ 0 -60m 1meg 5.75u 0 0 ]
alter @vstepn[sin] = [ 0 60m 1meg 5.75u 0 0 ]
option reltol=$&reltol_run
tran 10n 8.75u 0 $&max_step
let vmix = v(xdut.mxp) - v(xdut.mxn)
echo "# window_end_us mix_v" > overload_cycles.txt
let cycle = 1
while cycle <= 8
  let from = cycle * 1u - 0.25u
  let to = from + 1u
  meas tran cycle_avg avg vmix from=$&from to=$&to
  let end_us = cycle + 0.75
  echo "$&end_us $&cycle_avg" >> overload_cycles.txt
  let cycle = cycle + 1
end
.endc
.end
