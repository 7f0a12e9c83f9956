noaquad cosim_dc_q: the sequencer, started at the DC step in Q, drives the chain to its sample
.include $ROOT/spice/ifamp.spice
.include $ROOT/spice/lpf.spice
.include $ROOT/spice/noaquad.spice
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/sequencer_first2.vvp"]
.param first_tshort=1 first_tinj=1 first_tq=0 first_iq=1

* near zero: a quarter of the 160 mV that a held LO reads
.param window_low_mv=-40 window_high_mv=40
.param trapezoidal=0
.include $ROOT/benches/sequencer_cosim.spice
.end
