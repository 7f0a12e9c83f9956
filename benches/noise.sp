noaquad noise: input-referred noise in the filter band with folded IF noise, 18 dB, LO static
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
.param amp=0 phi=0 dcin=0 srccm=0.35 code1=1 code0=1 iqsel=0 fif=1meg
.param rampfrom=1 tramp=1n stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

.control
set num_threads=1
set wr_singlescale

* transfers: IF amplifier from the source, lowpass from the IF output
ac dec 20 1 10meg
let if_gain = mag((v(xdut.ifp) - v(xdut.ifn)) / (v(srcp) - v(srcn)))
let lp_gain = mag((v(outp) - v(outn)) / (v(xdut.ifp) - v(xdut.ifn)))
wrdata noise_transfer.txt if_gain lp_gain

* output density at baseband, LO static: lowpass and IF amplifier together
noise v(outp,outn) vsp dec 20 1 10meg
setplot noise1
let out_density = onoise_spectrum
wrdata noise_output.txt out_density

* IF output density at baseband, to take its static share back out
noise v(xdut.ifp,xdut.ifn) vsp dec 20 1 10meg
setplot noise3
let if_density = onoise_spectrum
wrdata noise_if.txt if_density

* IF output density at the LO's odd harmonics, which the mixer folds down
noise v(xdut.ifp,xdut.ifn) vsp lin 5 1meg 9meg
setplot noise5
let if_harmonics = onoise_spectrum
wrdata noise_harmonics.txt if_harmonics
.endc
.end
