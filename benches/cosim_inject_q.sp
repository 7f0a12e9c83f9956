noaquad cosim_inject_q: the sequencer, started at the Q injection, drives the chain to its sample
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_first4.vvp"]
.param first_tshort=0 first_tinj=1 first_tq=1 first_iq=1

* the injection window of benches/sequencer_tb.sv
.param window_low_mv=125 window_high_mv=185
* gear and the trapezoidal rule have each stopped on an LO edge here with
* 1 pF on iref; with a tester lead's 10 pF gear runs at every corner
* (doc/notes/cosim-inject-time-step.md)
.param trapezoidal=0
.param iref_cap=10p
ciref iref 0 {iref_cap}
.include $ROOT/benches/sequencer_cosim.spice
.end
