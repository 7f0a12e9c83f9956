noaquad startup_unloaded: 10 us supply ramp at 0 dB, without the resistive load
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.include $ROOT/benches/fixture.spice
* a 0.2 mV source offset stands in for mismatch, so that a latch has a side to fall to
.param amp=0 phi=0 dcin=0.2m srccm=0.35 code1=0 code0=0 iqsel=0 fif=1meg
.param rampfrom=0 tramp=10u stepamp=0 tstep=0
.param next1=0 next0=0 tcode=1

* the transient's own tolerance, which holds the figures within a tenth of
* their margins (make timestep)
.param reltol_run=2e-3
.csparam reltol_run={reltol_run}

.control
set num_threads=1
set wr_singlescale
* the fixture's 100 kohm loads opened, and 36 us as in the startup bench
alter rlp = 1e12
alter rln = 1e12
option reltol=$&reltol_run
tran 10n 36u 0 20n
let cm_if = (v(xdut.ifp) + v(xdut.ifn)) / 2
let cm_lp = (v(outp) + v(outn)) / 2
let reference = v(vcm)
let dm_if = v(xdut.ifp) - v(xdut.ifn)
let dm_lp = v(outp) - v(outn)
wrdata startup_unloaded.txt cm_if cm_lp reference dm_if dm_lp
.endc
.end
